#pragma once

#include <string>
#include <vector>

namespace windowfit::app {

int command_characterise(const std::vector<std::string>& arguments);
int command_bench_sample(const std::vector<std::string>& arguments);

}
