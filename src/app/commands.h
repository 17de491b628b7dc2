#pragma once

#include <string>
#include <vector>

namespace windowfit::app {

int command_op(const std::vector<std::string>& arguments);
int command_lint(const std::vector<std::string>& arguments);
int command_bench(const std::vector<std::string>& arguments);
int command_pending(const std::vector<std::string>& arguments);
int command_tran(const std::vector<std::string>& arguments);
int command_bench_tran(const std::vector<std::string>& arguments);
int command_bench_recursion(const std::vector<std::string>& arguments);
int command_bench_chain(const std::vector<std::string>& arguments);
int command_bench_path(const std::vector<std::string>& arguments);
int command_extract(const std::vector<std::string>& arguments);

}
