#pragma once

#include <map>
#include <string>

namespace windowfit::spice {

// a deck template with {name} fields; a field without a value, a value
// without a field, or an unclosed brace is an error naming the template's
// file and line
std::string fill_template(const std::string& file, const std::map<std::string, std::string>& values);
std::string fill_template_text(const std::string& text, const std::string& file_label,
                               const std::map<std::string, std::string>& values);

}
