#include "device/sha256.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <unistd.h>

namespace windowfit {
namespace {

using device::Sha256;
using device::sha256_hex;

TEST(Sha256, EmptyMessage)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Sha256, OneBlockMessage)
{
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Sha256, TwoBlockMessage)
{
    EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
}

TEST(Sha256, MillionLettersInUnevenChunks)
{
    Sha256 hash;
    std::string letters(1000, 'a');
    size_t fed = 0;
    for (size_t chunk = 1; fed < 1000000; chunk = chunk * 7 % 997 + 1) {
        size_t size = std::min(chunk, 1000000 - fed);
        hash.update(letters.data(), size);
        fed += size;
    }
    EXPECT_EQ(hash.hex_digest(), "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Sha256, DigestLeavesStateOpen)
{
    Sha256 hash;
    hash.update("ab");
    EXPECT_EQ(hash.hex_digest(), sha256_hex("ab"));
    Sha256 branch = hash;
    hash.update("c");
    EXPECT_EQ(hash.hex_digest(), sha256_hex("abc"));
    branch.update("d");
    EXPECT_EQ(branch.hex_digest(), sha256_hex("abd"));
}

TEST(Sha256, AssignmentCarriesTheState)
{
    Sha256 prefix;
    prefix.update("ab");
    Sha256 hash;
    hash.update("unrelated");
    hash = prefix;
    hash.update("c");
    EXPECT_EQ(hash.hex_digest(), sha256_hex("abc"));
    EXPECT_EQ(prefix.hex_digest(), sha256_hex("ab"));
}

std::string sha256sum(const std::filesystem::path& file)
{
    std::string command = "sha256sum '" + file.string() + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot start sha256sum");
    std::string output;
    char chunk[256];
    while (size_t count = fread(chunk, 1, sizeof chunk, pipe))
        output.append(chunk, count);
    int status = pclose(pipe);
    if (status != 0)
        throw std::runtime_error("sha256sum failed: " + output);
    return output.substr(0, output.find(' '));
}

TEST(Sha256, FileAgreesWithSha256sum)
{
    std::filesystem::path folder = ::testing::TempDir() + "windowfit_sha256_" + std::to_string(getpid());
    std::filesystem::create_directories(folder);
    std::filesystem::path file = folder / "bytes.bin";

    std::string bytes;
    unsigned state = 12345;
    for (int i = 0; i < 200003; ++i) {
        state = state * 1103515245u + 12345u;
        bytes += static_cast<char>(state >> 16);
    }
    // lengths around the padding boundaries, then many blocks
    for (size_t size : {size_t(0), size_t(55), size_t(56), size_t(63), size_t(64), size_t(65), bytes.size()}) {
        std::ofstream(file, std::ios::binary).write(bytes.data(), static_cast<std::streamsize>(size));
        EXPECT_EQ(device::sha256_file_hex(file), sha256sum(file)) << size << " bytes";
    }
    std::filesystem::remove_all(folder);
}

TEST(Sha256, MissingFileNamesIt)
{
    try {
        device::sha256_file_hex("/nonexistent/model.spice");
        ADD_FAILURE() << "a missing file was hashed";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), "/nonexistent/model.spice: cannot open");
    }
}

}
}
