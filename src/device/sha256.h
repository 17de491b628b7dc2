#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <memory>
#include <string>

struct evp_md_ctx_st;

namespace windowfit::device {

// SHA-256 of OpenSSL's libcrypto; a copy carries the state, so a shared
// prefix is hashed once and finished several ways
class Sha256 {
public:
    Sha256();
    Sha256(const Sha256& other);
    Sha256& operator=(const Sha256& other);

    void update(const void* data, std::size_t size);
    void update(const std::string& text);

    // the digest of everything so far; the state stays open for more input
    std::array<std::uint8_t, 32> digest() const;
    std::string hex_digest() const;

private:
    struct Free {
        void operator()(evp_md_ctx_st* context) const;
    };
    std::unique_ptr<evp_md_ctx_st, Free> context_;
};

std::string sha256_hex(const std::string& text);

// a missing or unreadable file is an error naming it
std::string sha256_file_hex(const std::filesystem::path& file);

}
