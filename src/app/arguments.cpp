#include "app/arguments.h"

namespace windowfit::app {

std::filesystem::path source_file(const std::string& relative)
{
    std::filesystem::path binary = std::filesystem::read_symlink("/proc/self/exe");
    return (binary.parent_path() / WINDOWFIT_SOURCE_FROM_BINARY / relative).lexically_normal();
}

}
