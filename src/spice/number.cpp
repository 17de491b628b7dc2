#include "spice/number.h"

#include <cctype>
#include <stdexcept>

namespace windowfit::spice {

namespace {

using boost::multiprecision::cpp_int;

// reject anything that asks for a larger power of ten: a token such as
// 1e999999999 would otherwise build a billion-digit integer.
constexpr long long power_limit = 4000;

bool is_digit(char letter)
{
    return std::isdigit(static_cast<unsigned char>(letter)) != 0;
}

bool is_letter(char letter)
{
    return std::isalpha(static_cast<unsigned char>(letter)) != 0;
}

char lower(char letter)
{
    return static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
}

bool starts_with_word(const std::string& token, size_t at, const char* word)
{
    for (size_t i = 0; word[i] != '\0'; ++i) {
        if (at + i >= token.size() || lower(token[at + i]) != word[i])
            return false;
    }
    return true;
}

}

mna::Rational parse_number(const std::string& token)
{
    size_t at = 0;
    bool negative = false;
    if (at < token.size() && (token[at] == '+' || token[at] == '-')) {
        negative = token[at] == '-';
        ++at;
    }

    // mantissa
    cpp_int mantissa = 0;
    long long power = 0;
    size_t digits = 0;
    for (; at < token.size() && is_digit(token[at]); ++at, ++digits)
        mantissa = mantissa * 10 + (token[at] - '0');
    if (at < token.size() && token[at] == '.') {
        for (++at; at < token.size() && is_digit(token[at]); ++at, ++digits) {
            mantissa = mantissa * 10 + (token[at] - '0');
            --power;
        }
    }
    if (digits == 0)
        throw std::invalid_argument("not a number: '" + token + "'");

    // exponent
    if (at < token.size() && lower(token[at]) == 'e') {
        size_t probe = at + 1;
        bool exponent_negative = false;
        if (probe < token.size() && (token[probe] == '+' || token[probe] == '-')) {
            exponent_negative = token[probe] == '-';
            ++probe;
        }
        if (probe < token.size() && is_digit(token[probe])) {
            long long exponent = 0;
            for (; probe < token.size() && is_digit(token[probe]); ++probe) {
                if (exponent <= power_limit)
                    exponent = exponent * 10 + (token[probe] - '0');
            }
            power += exponent_negative ? -exponent : exponent;
            at = probe;
        } else if (probe == at + 1) {
            // ngspice reads a bare e as an empty exponent, so 1ek is 1e3
            at = probe;
        }
    }

    // scale suffix
    if (starts_with_word(token, at, "meg")) {
        power += 6;
        at += 3;
    } else if (starts_with_word(token, at, "mil")) {
        mantissa *= 254;
        power -= 7;
        at += 3;
    } else if (at < token.size()) {
        switch (lower(token[at])) {
        case 't': power += 12; ++at; break;
        case 'g': power += 9; ++at; break;
        case 'k': power += 3; ++at; break;
        case 'm': power -= 3; ++at; break;
        case 'u': power -= 6; ++at; break;
        case 'n': power -= 9; ++at; break;
        case 'p': power -= 12; ++at; break;
        case 'f': power -= 15; ++at; break;
        case 'a': power -= 18; ++at; break;
        default: break;
        }
    }

    // accept trailing unit letters as SPICE does, but refuse digits and
    // punctuation: SPICE reads "1k2" as 1000 and "1.2.3" as 1.2 without a word.
    for (; at < token.size(); ++at) {
        if (!is_letter(token[at]))
            throw std::invalid_argument("unexpected '" + std::string(1, token[at]) + "' in number '" + token + "'");
    }

    if (power > power_limit || power < -power_limit)
        throw std::invalid_argument("exponent out of range in number '" + token + "'");

    mna::Rational value(mantissa);
    if (power > 0)
        value *= boost::multiprecision::pow(cpp_int(10), static_cast<unsigned>(power));
    else if (power < 0)
        value /= boost::multiprecision::pow(cpp_int(10), static_cast<unsigned>(-power));
    return negative ? mna::Rational(-value) : value;
}

}
