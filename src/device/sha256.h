#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <string>

namespace windowfit::device {

// FIPS 180-4 SHA-256; a copy carries the state, so a shared prefix is
// hashed once and finished several ways
class Sha256 {
public:
    Sha256();

    void update(const void* data, std::size_t size);
    void update(const std::string& text);

    // the digest of everything so far; the state stays open for more input
    std::array<std::uint8_t, 32> digest() const;
    std::string hex_digest() const;

private:
    void compress(const std::uint8_t* block);

    std::array<std::uint32_t, 8> state_;
    std::array<std::uint8_t, 64> buffer_{};
    std::size_t buffered_ = 0;
    std::uint64_t length_ = 0;
};

std::string sha256_hex(const std::string& text);

// a missing or unreadable file is an error naming it
std::string sha256_file_hex(const std::filesystem::path& file);

}
