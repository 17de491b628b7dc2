#include "kit/lef.h"

#include "mna/circuit.h"

#include <fstream>
#include <sstream>

namespace windowfit::kit {

double lef_area(const std::filesystem::path& lef, const std::string& macro)
{
    std::ifstream in(lef);
    if (!in)
        throw mna::InputError({lef.string(), 0}, "cannot open the LEF");
    bool inside = false;
    int line_number = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        std::istringstream fields(line);
        std::string word;
        fields >> word;
        if (word == "MACRO") {
            std::string name;
            fields >> name;
            inside = name == macro;
        } else if (inside && word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(fields >> width >> by >> height) || by != "BY" || !(width > 0) || !(height > 0))
                throw mna::InputError({lef.string(), line_number}, "unreadable SIZE of " + macro);
            return width * height;
        }
    }
    throw mna::InputError({lef.string(), 0}, "no MACRO " + macro + " with a SIZE");
}

}
