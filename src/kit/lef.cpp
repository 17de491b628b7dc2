#include "kit/lef.h"

#include "mna/circuit.h"

#include <cctype>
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

namespace {

std::string lowercase(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

}

std::vector<LefPin> lef_pins(const std::filesystem::path& lef, const std::string& macro)
{
    std::ifstream in(lef);
    if (!in)
        throw mna::InputError({lef.string(), 0}, "cannot open the LEF");
    std::vector<LefPin> pins;
    bool inside = false, found = false;
    std::string pin;
    int pin_line = 0, line_number = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        std::istringstream fields(line);
        std::string word;
        fields >> word;
        if (word == "MACRO") {
            std::string name;
            fields >> name;
            inside = lowercase(name) == lowercase(macro);
            found = found || inside;
            pin.clear();
        } else if (inside && word == "PIN") {
            if (!(fields >> pin))
                throw mna::InputError({lef.string(), line_number}, "a PIN of " + macro + " without a name");
            pin_line = line_number;
        } else if (inside && word == "DIRECTION" && !pin.empty()) {
            std::string direction;
            if (!(fields >> direction) || direction == ";")
                throw mna::InputError({lef.string(), line_number}, "DIRECTION of pin " + pin + " without a word");
            pins.push_back({lowercase(pin), lowercase(direction), pin_line});
            pin.clear();
        } else if (inside && word == "END" && !pin.empty()) {
            std::string name;
            if (fields >> name && name == pin)
                pin.clear();
        }
    }
    if (!found)
        throw mna::InputError({lef.string(), 0}, "no MACRO " + macro);
    return pins;
}

}
