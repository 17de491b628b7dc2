#pragma once

#include <string>
#include <vector>

namespace windowfit::app {

struct PendingRow {
    int line;
    std::string key;
    std::string reason;
};

// rows of signoff/pending; a row with no reason is an error naming file and line
std::vector<PendingRow> read_pending(const std::string& path);

// why each row may not stand on the list: an accuracy check is never pending,
// only a part not built, a left-out part with its measured error, a listed
// miss of a project test case, or signoff's own logic and arcs with a 'tool:' reason
std::vector<std::string> pending_violations(const std::vector<PendingRow>& rows, const std::string& config_name,
                                            const std::string& path);

// the left-out parts (NAME:liberty:PART/present) that a run generated and
// the list does not hold, and those the list holds that the run did not
// generate, each as a message naming the key
std::vector<std::string> left_out_differences(const std::vector<PendingRow>& listed,
                                              const std::vector<PendingRow>& generated, const std::string& config_name);

}
