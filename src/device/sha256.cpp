#include "device/sha256.h"

#include <openssl/err.h>
#include <openssl/evp.h>

#include <fstream>
#include <stdexcept>
#include <vector>

namespace windowfit::device {

namespace {

// a failed call is an error with OpenSSL's reason, never a digest
void check(int status, const char* call)
{
    if (status == 1)
        return;
    char reason[256] = "no reason given";
    if (unsigned long code = ERR_get_error())
        ERR_error_string_n(code, reason, sizeof reason);
    throw std::runtime_error(std::string("SHA-256: ") + call + " failed: " + reason);
}

EVP_MD_CTX* new_context()
{
    EVP_MD_CTX* context = EVP_MD_CTX_new();
    if (!context)
        check(0, "EVP_MD_CTX_new");
    return context;
}

}

void Sha256::Free::operator()(evp_md_ctx_st* context) const
{
    EVP_MD_CTX_free(context);
}

Sha256::Sha256()
    : context_(new_context())
{
    check(EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr), "EVP_DigestInit_ex");
}

Sha256::Sha256(const Sha256& other)
    : context_(new_context())
{
    check(EVP_MD_CTX_copy_ex(context_.get(), other.context_.get()), "EVP_MD_CTX_copy_ex");
}

Sha256& Sha256::operator=(const Sha256& other)
{
    if (this != &other)
        check(EVP_MD_CTX_copy_ex(context_.get(), other.context_.get()), "EVP_MD_CTX_copy_ex");
    return *this;
}

void Sha256::update(const void* data, std::size_t size)
{
    check(EVP_DigestUpdate(context_.get(), data, size), "EVP_DigestUpdate");
}

void Sha256::update(const std::string& text)
{
    update(text.data(), text.size());
}

std::array<std::uint8_t, 32> Sha256::digest() const
{
    Sha256 last(*this);
    std::array<std::uint8_t, 32> result;
    unsigned int size = 0;
    check(EVP_DigestFinal_ex(last.context_.get(), result.data(), &size), "EVP_DigestFinal_ex");
    if (size != result.size())
        throw std::runtime_error("SHA-256: a digest of " + std::to_string(size) + " bytes");
    return result;
}

std::string Sha256::hex_digest() const
{
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (std::uint8_t byte : digest()) {
        text += digits[byte >> 4];
        text += digits[byte & 15];
    }
    return text;
}

std::string sha256_hex(const std::string& text)
{
    Sha256 hash;
    hash.update(text);
    return hash.hex_digest();
}

std::string sha256_file_hex(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw std::runtime_error(file.string() + ": cannot open");
    Sha256 hash;
    std::vector<char> chunk(1 << 16);
    while (in) {
        in.read(chunk.data(), static_cast<std::streamsize>(chunk.size()));
        hash.update(chunk.data(), static_cast<std::size_t>(in.gcount()));
    }
    if (!in.eof())
        throw std::runtime_error(file.string() + ": read failed");
    return hash.hex_digest();
}

}
