#pragma once

#include "mna/circuit.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

namespace windowfit::reader_testing {

inline std::string case_path(const std::string& name)
{
    return std::string(WINDOWFIT_SOURCE_DIR) + "/tests/cases/spice/" + name;
}

struct Failure {
    bool thrown = false;
    std::string message;
    std::string file;
    int line = -1;
};

template <typename Action>
Failure input_failure(Action action)
{
    Failure failure;
    try {
        action();
    } catch (const mna::InputError& error) {
        failure = Failure{true, error.what(), error.where.file, error.where.line};
    }
    return failure;
}

inline ::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

inline const mna::Element& element_named(const mna::Circuit& circuit, const std::string& name)
{
    for (const mna::Element& element : circuit.elements()) {
        if (element.name == name)
            return element;
    }
    throw std::out_of_range("no element " + name);
}

}
