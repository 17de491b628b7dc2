#include "spice/template.h"

#include "mna/circuit.h"

#include <fstream>
#include <set>
#include <sstream>

namespace windowfit::spice {

std::string fill_template(const std::string& file, const std::map<std::string, std::string>& values)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw mna::InputError({file, 0}, "cannot open deck template");
    std::ostringstream text;
    text << in.rdbuf();
    return fill_template_text(text.str(), file, values);
}

std::string fill_template_text(const std::string& text, const std::string& file_label,
                               const std::map<std::string, std::string>& values)
{
    std::string filled;
    std::set<std::string> used;
    int line = 1;
    for (size_t at = 0; at < text.size(); ++at) {
        char letter = text[at];
        if (letter == '\n')
            ++line;
        if (letter == '}')
            throw mna::InputError({file_label, line}, "a '}' with no '{' before it");
        if (letter != '{') {
            filled += letter;
            continue;
        }
        size_t close = text.find('}', at);
        size_t newline = text.find('\n', at);
        if (close == std::string::npos || close > newline)
            throw mna::InputError({file_label, line}, "a '{' with no '}' on its line");
        std::string name = text.substr(at + 1, close - at - 1);
        auto found = values.find(name);
        if (found == values.end())
            throw mna::InputError({file_label, line}, "no value for field {" + name + "}");
        filled += found->second;
        used.insert(name);
        at = close;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw mna::InputError({file_label, 0}, "the template has no field {" + name + "}");
    return filled;
}

}
