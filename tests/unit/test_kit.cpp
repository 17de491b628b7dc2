#include "kit/corner.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;
using windowfit::kit::Corner;
using windowfit::kit::CornerError;
using windowfit::kit::Pdk;

fs::path case_file(const std::string& name)
{
    return fs::path(WINDOWFIT_SOURCE_DIR) / "tests" / "cases" / "kit" / name;
}

Pdk real_kit()
{
    return windowfit::kit::find_pdk("sky130A");
}

::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

template <typename Action>
std::optional<CornerError> corner_error(Action action)
{
    try {
        action();
    } catch (const CornerError& error) {
        return error;
    }
    return std::nullopt;
}

bool ends_with(const fs::path& path, const std::string& tail)
{
    std::string text = path.generic_string();
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

// a kit tree in a temporary folder, removed with the object
class FakeKit {
public:
    FakeKit()
    {
        static int count = 0;
        top_ = fs::temp_directory_path() /
               ("windowfit_kit_" + std::to_string(::getpid()) + "_" + std::to_string(++count));
        fs::remove_all(top_);
        fs::create_directories(top_ / "sky130A");
    }

    ~FakeKit()
    {
        std::error_code ignored;
        fs::remove_all(top_, ignored);
    }

    FakeKit(const FakeKit&) = delete;
    FakeKit& operator=(const FakeKit&) = delete;

    Pdk pdk() const { return Pdk{top_ / "sky130A"}; }
    fs::path top() const { return top_; }

    fs::path write(const std::string& relative, const std::string& text) const
    {
        fs::path path = pdk().root / relative;
        fs::create_directories(path.parent_path());
        std::ofstream(path) << text;
        return path;
    }

    fs::path library(const std::string& text) const
    {
        return write("libs.tech/combined/sky130.lib.spice", text);
    }

    fs::path liberty(const std::string& corner, const std::string& text) const
    {
        return write("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib", text);
    }

    fs::path liberty_case(const std::string& corner, const std::string& case_name) const
    {
        std::ifstream in(case_file(case_name));
        EXPECT_TRUE(in) << "no case file " << case_file(case_name);
        std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        return liberty(corner, text);
    }

private:
    fs::path top_;
};

const char* const two_sections = ".lib tt\n.endl tt\n.lib ss\n.endl ss\n";

std::string liberty_header(const std::string& corner, const std::string& voltage, const std::string& temperature)
{
    return "library (\"sky130_fd_sc_hd__" + corner + "\") {\n" +
           "    operating_conditions (\"" + corner + "\") {\n" +
           "        voltage : " + voltage + ";\n" +
           "        temperature : " + temperature + ";\n" +
           "    }\n" +
           "    cell (\"sky130_fd_sc_hd__inv_1\") {\n" +
           "    }\n" +
           "}\n";
}

// sets or clears an environment variable for one test
class ScopedVariable {
public:
    ScopedVariable(const std::string& name, const char* value) : name_(name)
    {
        if (const char* old = std::getenv(name.c_str()))
            old_ = old;
        if (value)
            ::setenv(name.c_str(), value, 1);
        else
            ::unsetenv(name.c_str());
    }

    ~ScopedVariable()
    {
        if (old_)
            ::setenv(name_.c_str(), old_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }

private:
    std::string name_;
    std::optional<std::string> old_;
};

// the kit

TEST(KitPdk, PathsOfTheInstalledKit)
{
    Pdk pdk = real_kit();
    EXPECT_TRUE(fs::is_regular_file(pdk.model_library()));
    EXPECT_TRUE(fs::is_regular_file(pdk.cell_netlist()));
    EXPECT_TRUE(fs::is_regular_file(pdk.cell_liberty("tt_025C_1v80")));
    EXPECT_TRUE(ends_with(pdk.model_library(), "libs.tech/combined/sky130.lib.spice"));
    EXPECT_TRUE(ends_with(pdk.cell_netlist(), "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
    EXPECT_TRUE(ends_with(pdk.cell_liberty("ss_100C_1v40"),
                          "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib"));
}

TEST(KitPdk, MadeUpKitIsNamed)
{
    auto error = corner_error([] { windowfit::kit::find_pdk("nokit"); });
    ASSERT_TRUE(error);
    EXPECT_TRUE(contains(error->what(), "kit nokit"));
    EXPECT_TRUE(contains(error->what(), "nokit"));
    const char* root = std::getenv("PDK_ROOT");
    EXPECT_TRUE(contains(error->what(), ((root && *root ? fs::path(root) : fs::path("/opt/pdk")) / "nokit").string()));
}

TEST(KitPdk, EnvironmentChoosesRootAndKit)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::create_directories(fake.top() / "other");
    fake.write("../other/libs.tech/combined/sky130.lib.spice", two_sections);

    ScopedVariable root("PDK_ROOT", fake.top().c_str());
    {
        ScopedVariable kit("PDK", nullptr);
        EXPECT_EQ(windowfit::kit::find_pdk().root, fake.top() / "sky130A");
    }
    {
        ScopedVariable kit("PDK", "other");
        EXPECT_EQ(windowfit::kit::find_pdk().root, fake.top() / "other");
        EXPECT_EQ(windowfit::kit::find_pdk("sky130A").root, fake.top() / "sky130A");
    }
}

TEST(KitPdk, FolderWithoutCombinedLibraryFails)
{
    FakeKit fake;
    ScopedVariable root("PDK_ROOT", fake.top().c_str());
    auto error = corner_error([] { windowfit::kit::find_pdk("sky130A"); });
    ASSERT_TRUE(error);
    EXPECT_TRUE(contains(error->what(), "kit sky130A"));
    EXPECT_TRUE(contains(error->what(), fake.pdk().model_library().string()));
}

TEST(KitSections, SectionsOfTheCombinedLibrary)
{
    std::vector<std::string> sections = windowfit::kit::model_sections(real_kit());
    std::vector<std::string> expected = {"tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh",
                                         "tt_mm", "sf_mm", "ff_mm", "ss_mm", "fs_mm", "ll_mm", "hh_mm", "hl_mm", "lh_mm",
                                         "mc"};
    std::vector<std::string> sorted_sections = sections;
    std::sort(sorted_sections.begin(), sorted_sections.end());
    std::sort(expected.begin(), expected.end());
    EXPECT_EQ(sorted_sections, expected);
}

TEST(KitSections, UnclosedSectionNamesFileAndLine)
{
    FakeKit fake;
    fs::path library = fake.library("* fake\n.lib tt\n.endl tt\n.lib ss\n.include x.spice\n");
    auto error = corner_error([&] { windowfit::kit::model_sections(fake.pdk()); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, library.string());
    EXPECT_EQ(error->where.line, 4);
    EXPECT_TRUE(contains(error->what(), "section ss has no .endl"));
}

TEST(KitSections, EndlOfAnotherSectionNamesFileAndLine)
{
    FakeKit fake;
    fs::path library = fake.library(".lib tt\n.endl ss\n");
    auto error = corner_error([&] { windowfit::kit::model_sections(fake.pdk()); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, library.string());
    EXPECT_EQ(error->where.line, 2);
}

// kit corners

TEST(KitCorner, PhaseCornersFromTheKit)
{
    struct Expected {
        const char* name;
        const char* section;
        double supply;
        double temperature;
    };
    const Expected corners[] = {
        {"tt_025C_1v80", "tt", 1.80, 25},
        {"ss_100C_1v40", "ss", 1.40, 100},
        {"ff_100C_1v65", "ff", 1.65, 100},
        {"ss_n40C_1v28", "ss", 1.28, -40},
    };
    Pdk pdk = real_kit();
    for (const Expected& expected : corners) {
        SCOPED_TRACE(expected.name);
        Corner corner = windowfit::kit::kit_corner(pdk, expected.name);
        EXPECT_EQ(corner.name, expected.name);
        EXPECT_EQ(corner.section, expected.section);
        EXPECT_NEAR(corner.supply, expected.supply, 1e-9);
        EXPECT_NEAR(corner.temperature, expected.temperature, 1e-9);
        EXPECT_TRUE(corner.kit_tables);
        EXPECT_EQ(corner.liberty, pdk.cell_liberty(expected.name));
        EXPECT_FALSE(corner.extrapolated());
    }
}

TEST(KitCorner, UnknownSectionNamesTheCorner)
{
    auto error = corner_error([] { windowfit::kit::kit_corner(real_kit(), "nokit_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_TRUE(contains(error->what(), "corner nokit_025C_1v80"));
    EXPECT_TRUE(contains(error->what(), "unknown section nokit"));
}

TEST(KitCorner, MalformedNamesFail)
{
    const char* const names[] = {"tt_25C_1v80",  "tt_0025C_1v80", "tt_025C_1v8",  "tt_025C_1v800",
                                 "tt_025C_1.80", "tt_025c_1v80",  "tt_n040C_1v80", "tt_-40C_1v80",
                                 "_025C_1v80",   "tt025C_1v80",   "tt_025C",       "ff_n40C_1v95_ccsnoise"};
    Pdk pdk = real_kit();
    for (const char* name : names) {
        SCOPED_TRACE(name);
        auto error = corner_error([&] { windowfit::kit::kit_corner(pdk, name); });
        ASSERT_TRUE(error);
        EXPECT_TRUE(contains(error->what(), std::string("corner ") + name + ": not a kit corner name"));
        EXPECT_TRUE(contains(error->what(), "tt_025C_1v80"));
    }
}

TEST(KitCorner, MissingLibertyNamesFileAndSuggestsExplicitForm)
{
    Pdk pdk = real_kit();
    auto error = corner_error([&] { windowfit::kit::kit_corner(pdk, "tt_025C_1v20"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, pdk.cell_liberty("tt_025C_1v20").string());
    EXPECT_EQ(error->where.line, 0);
    EXPECT_TRUE(contains(error->what(), "corner tt_025C_1v20"));
    EXPECT_TRUE(contains(error->what(), "tt:1.20:25"));
}

TEST(KitCorner, FakeKitCornerReadsItsHeader)
{
    FakeKit fake;
    fake.library(two_sections);
    fake.liberty_case("tt_025C_1v80", "tt_025C_1v80.lib");
    Corner corner = windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80");
    EXPECT_EQ(corner.section, "tt");
    EXPECT_DOUBLE_EQ(corner.supply, 1.8);
    EXPECT_DOUBLE_EQ(corner.temperature, 25);
    EXPECT_TRUE(corner.kit_tables);
}

TEST(KitCorner, VoltageMismatchNamesFileAndLine)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::path liberty = fake.liberty_case("tt_025C_1v80", "voltage_1v75.lib");
    auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, liberty.string());
    EXPECT_EQ(error->where.line, 5);
    EXPECT_TRUE(contains(error->what(), liberty.string() + ":5: corner tt_025C_1v80"));
    EXPECT_TRUE(contains(error->what(), "voltage 1.75 V does not agree"));
}

TEST(KitCorner, GarbledTemperatureNamesFileAndLine)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::path liberty = fake.liberty_case("tt_025C_1v80", "temperature_garbled.lib");
    auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, liberty.string());
    EXPECT_EQ(error->where.line, 7);
    EXPECT_TRUE(contains(error->what(), "corner tt_025C_1v80"));
    EXPECT_TRUE(contains(error->what(), "2x5"));
}

TEST(KitCorner, MissingVoltageNamesFileAndLine)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::path liberty = fake.liberty_case("tt_025C_1v80", "voltage_missing.lib");
    auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, liberty.string());
    EXPECT_EQ(error->where.line, 4);
    EXPECT_TRUE(contains(error->what(), "corner tt_025C_1v80"));
    EXPECT_TRUE(contains(error->what(), "has no voltage"));
}

TEST(KitCorner, AgreementLimitsOnBothSides)
{
    struct Case {
        const char* voltage;
        const char* temperature;
        bool agrees;
        int line;
    };
    const Case cases[] = {
        {"1.8009", "25", true, 0},   {"1.7991", "25", true, 0},  {"1.8011", "25", false, 3},
        {"1.7989", "25", false, 3},  {"1.8", "25.009", true, 0}, {"1.8", "24.991", true, 0},
        {"1.8", "25.011", false, 4}, {"1.8", "24.989", false, 4},
    };
    for (const Case& test : cases) {
        SCOPED_TRACE(std::string(test.voltage) + " V " + test.temperature + " C");
        FakeKit fake;
        fake.library(two_sections);
        fs::path liberty = fake.liberty("tt_025C_1v80", liberty_header("tt_025C_1v80", test.voltage, test.temperature));
        auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
        EXPECT_EQ(!error, test.agrees);
        if (error) {
            EXPECT_EQ(error->where.file, liberty.string());
            EXPECT_EQ(error->where.line, test.line);
        }
    }
}

TEST(KitCorner, GroupAfterTheFirstCellIsNotRead)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::path liberty = fake.liberty("tt_025C_1v80",
                                    "library (\"sky130_fd_sc_hd__tt_025C_1v80\") {\n"
                                    "    cell (\"sky130_fd_sc_hd__inv_1\") {\n"
                                    "    }\n"
                                    "    operating_conditions (\"tt_025C_1v80\") {\n"
                                    "        voltage : 1.8;\n"
                                    "        temperature : 25;\n"
                                    "    }\n"
                                    "}\n");
    auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, liberty.string());
    EXPECT_EQ(error->where.line, 2);
    EXPECT_TRUE(contains(error->what(), "before the first cell group"));
}

TEST(KitCorner, GroupOfAnotherCornerIsNotUsed)
{
    FakeKit fake;
    fake.library(two_sections);
    fs::path liberty = fake.liberty("tt_025C_1v80", liberty_header("tt_100C_1v80", "1.8", "25"));
    auto error = corner_error([&] { windowfit::kit::kit_corner(fake.pdk(), "tt_025C_1v80"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, liberty.string());
    EXPECT_EQ(error->where.line, 6);
    EXPECT_TRUE(contains(error->what(), "no operating_conditions (\"tt_025C_1v80\") group"));
}

// explicit corners

TEST(KitExplicit, NamesWrittenLikeTheKit)
{
    struct Case {
        const char* section;
        double supply;
        double temperature;
        const char* name;
    };
    const Case cases[] = {
        {"tt", 1.2, 25, "tt_025C_1v20"},        {"ss", 1.6, -40, "ss_n40C_1v60"},
        {"ff", 1.95, 100, "ff_100C_1v95"},      {"tt", 1.8, -5, "tt_n05C_1v80"},
        {"tt", 1.205, 27.5, "tt_027p5C_1v205"}, {"tt", 1.8, -40.01, "tt_n40p01C_1v80"},
        {"tt_mm", 1.8, 0, "tt_mm_000C_1v80"},
    };
    Pdk pdk = real_kit();
    for (const Case& test : cases) {
        SCOPED_TRACE(test.name);
        Corner corner = windowfit::kit::explicit_corner(pdk, test.section, test.supply, test.temperature);
        EXPECT_EQ(corner.name, test.name);
        EXPECT_EQ(corner.section, test.section);
        EXPECT_EQ(corner.supply, test.supply);
        EXPECT_EQ(corner.temperature, test.temperature);
        EXPECT_FALSE(corner.kit_tables);
        EXPECT_TRUE(corner.liberty.empty());
    }
}

TEST(KitExplicit, UnknownSectionAndBadSupplyFail)
{
    Pdk pdk = real_kit();
    auto unknown = corner_error([&] { windowfit::kit::explicit_corner(pdk, "nokit", 1.2, 25); });
    ASSERT_TRUE(unknown);
    EXPECT_TRUE(contains(unknown->what(), "unknown section nokit"));

    for (double supply : {0.0, -1.2, std::nan("")}) {
        SCOPED_TRACE(supply);
        auto error = corner_error([&] { windowfit::kit::explicit_corner(pdk, "tt", supply, 25); });
        ASSERT_TRUE(error);
        EXPECT_TRUE(contains(error->what(), "supply must be a positive number"));
    }
    EXPECT_NO_THROW(windowfit::kit::explicit_corner(pdk, "tt", 0.01, 25));

    auto cold = corner_error([&] { windowfit::kit::explicit_corner(pdk, "tt", 1.2, -300); });
    ASSERT_TRUE(cold);
    EXPECT_TRUE(contains(cold->what(), "temperature"));
}

TEST(KitExplicit, ExtrapolatedOutsideTheModelRange)
{
    Pdk pdk = real_kit();
    auto extrapolated = [&](double temperature) {
        return windowfit::kit::explicit_corner(pdk, "tt", 1.8, temperature).extrapolated();
    };
    EXPECT_TRUE(extrapolated(-40.01));
    EXPECT_FALSE(extrapolated(-40));
    EXPECT_FALSE(extrapolated(-39.99));
    EXPECT_FALSE(extrapolated(124.99));
    EXPECT_FALSE(extrapolated(125));
    EXPECT_TRUE(extrapolated(125.01));
}

// parsed corners

TEST(KitParse, KitAndExplicitForms)
{
    Pdk pdk = real_kit();
    Corner kit = windowfit::kit::parse_corner(pdk, "tt_025C_1v80");
    EXPECT_TRUE(kit.kit_tables);
    EXPECT_DOUBLE_EQ(kit.supply, 1.8);

    Corner typical = windowfit::kit::parse_corner(pdk, "tt:1.2:25");
    EXPECT_FALSE(typical.kit_tables);
    EXPECT_EQ(typical.name, "tt_025C_1v20");
    EXPECT_DOUBLE_EQ(typical.supply, 1.2);
    EXPECT_DOUBLE_EQ(typical.temperature, 25);

    Corner cold = windowfit::kit::parse_corner(pdk, "ss:1.6:-40");
    EXPECT_EQ(cold.name, "ss_n40C_1v60");
    EXPECT_DOUBLE_EQ(cold.temperature, -40);
}

TEST(KitParse, OtherTextNamesBothForms)
{
    const char* const texts[] = {"tt", "tt:1.2", "tt:1.2:25:0", ":1.2:25", "tt:1.2V:25", "tt:1.2:hot", "tt_25C_1v80", ""};
    Pdk pdk = real_kit();
    for (const char* text : texts) {
        SCOPED_TRACE(text);
        auto error = corner_error([&] { windowfit::kit::parse_corner(pdk, text); });
        ASSERT_TRUE(error);
        EXPECT_TRUE(contains(error->what(), std::string("corner '") + text + "'"));
        EXPECT_TRUE(contains(error->what(), "tt_025C_1v80"));
        EXPECT_TRUE(contains(error->what(), "tt:1.2:25"));
    }
}

TEST(KitParse, KitNameWithoutLibertySuggestsExplicitForm)
{
    Pdk pdk = real_kit();
    auto error = corner_error([&] { windowfit::kit::parse_corner(pdk, "ss_n40C_1v20"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, pdk.cell_liberty("ss_n40C_1v20").string());
    EXPECT_TRUE(contains(error->what(), "ss:1.20:-40"));

    auto unknown = corner_error([&] { windowfit::kit::parse_corner(pdk, "nokit_025C_1v80"); });
    ASSERT_TRUE(unknown);
    EXPECT_TRUE(contains(unknown->what(), "corner nokit_025C_1v80: unknown section nokit"));
}

// model files

TEST(KitModelFiles, TypicalAndSlowFromTheKit)
{
    Pdk pdk = real_kit();
    std::vector<fs::path> typical = windowfit::kit::model_files(pdk, "tt");
    std::vector<fs::path> slow = windowfit::kit::model_files(pdk, "ss");
    ASSERT_FALSE(typical.empty());
    EXPECT_EQ(typical.front(), pdk.model_library().lexically_normal());

    auto has = [](const std::vector<fs::path>& files, const std::string& tail) {
        return std::any_of(files.begin(), files.end(), [&](const fs::path& file) { return ends_with(file, tail); });
    };
    EXPECT_TRUE(has(typical, "combined/continuous/models_fet.spice"));
    EXPECT_TRUE(has(typical, "combined/corners/tt.spice"));
    EXPECT_TRUE(has(typical, "combined/corners/all.spice"));
    EXPECT_TRUE(has(typical, "sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
    EXPECT_TRUE(has(typical, "continuous/parameters_fet_tt.spice"));
    EXPECT_FALSE(has(typical, "continuous/parameters_fet_ss.spice"));
    EXPECT_TRUE(has(slow, "continuous/parameters_fet_ss.spice"));
    EXPECT_FALSE(has(slow, "continuous/parameters_fet_tt.spice"));
    EXPECT_NE(typical, slow);

    std::set<fs::path> unique(typical.begin(), typical.end());
    EXPECT_EQ(unique.size(), typical.size());
    for (const fs::path& file : typical)
        EXPECT_TRUE(fs::is_regular_file(file)) << file;
    EXPECT_EQ(windowfit::kit::model_files(pdk, "tt"), typical);
}

TEST(KitModelFiles, UnknownSectionFails)
{
    auto error = corner_error([] { windowfit::kit::model_files(real_kit(), "nokit"); });
    ASSERT_TRUE(error);
    EXPECT_TRUE(contains(error->what(), "no section nokit"));
}

TEST(KitModelFiles, ReadingOrderOfNestedFiles)
{
    FakeKit fake;
    fs::path library = fake.library("* walk order\n"
                                    ".include outside.spice\n"
                                    ".lib tt\n"
                                    "* .include commented.spice\n"
                                    ".include \"first.spice\"\n"
                                    ".INC sub/second.spice $ trailing comment\n"
                                    ".lib other.spice shared\n"
                                    ".include first.spice\n"
                                    ".endl tt\n");
    fs::path combined = library.parent_path();
    fake.write("libs.tech/combined/first.spice", ".param first=1\n");
    fake.write("libs.tech/combined/sub/second.spice", "* resolved against sub\n.include 'third.spice'\n");
    fake.write("libs.tech/combined/sub/third.spice", ".param third=3\n");
    fake.write("libs.tech/combined/other.spice", ".lib shared\n.include sub/third.spice\n.include fourth.spice\n.endl\n"
                                                 ".lib unused\n.include unused.spice\n.endl unused\n");
    fake.write("libs.tech/combined/fourth.spice", ".param fourth=4\n");

    std::vector<fs::path> expected = {library, combined / "first.spice", combined / "sub/second.spice",
                                      combined / "sub/third.spice", combined / "other.spice",
                                      combined / "fourth.spice"};
    EXPECT_EQ(windowfit::kit::model_files(fake.pdk(), "tt"), expected);
}

TEST(KitModelFiles, MissingIncludeNamesIncludingFileAndLine)
{
    FakeKit fake;
    fake.library(".lib tt\n.include first.spice\n.endl tt\n");
    fs::path first = fake.write("libs.tech/combined/first.spice", "* first\n\n.include \"no_such.spice\"\n");
    auto error = corner_error([&] { windowfit::kit::model_files(fake.pdk(), "tt"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, first.string());
    EXPECT_EQ(error->where.line, 3);
    EXPECT_TRUE(contains(error->what(), "no_such.spice does not exist"));
}

TEST(KitModelFiles, UnknownNestedSectionNamesFileAndLine)
{
    FakeKit fake;
    fs::path library = fake.library(".lib tt\n.lib other.spice nosuch\n.endl tt\n");
    fake.write("libs.tech/combined/other.spice", ".lib shared\n.endl shared\n");
    auto error = corner_error([&] { windowfit::kit::model_files(fake.pdk(), "tt"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, library.string());
    EXPECT_EQ(error->where.line, 2);
    EXPECT_TRUE(contains(error->what(), "no section nosuch"));
}

TEST(KitModelFiles, IncludeCycleFails)
{
    FakeKit fake;
    fake.library(".lib tt\n.include loop.spice\n.endl tt\n");
    fs::path loop = fake.write("libs.tech/combined/loop.spice", ".include ./loop.spice\n");
    auto error = corner_error([&] { windowfit::kit::model_files(fake.pdk(), "tt"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, loop.string());
    EXPECT_EQ(error->where.line, 1);
    EXPECT_TRUE(contains(error->what(), "includes itself"));
}

TEST(KitModelFiles, SectionInsideIncludedFileFails)
{
    FakeKit fake;
    fake.library(".lib tt\n.include sections.spice\n.endl tt\n");
    fs::path sections = fake.write("libs.tech/combined/sections.spice", "* a library\n.lib aa\n.endl aa\n");
    auto error = corner_error([&] { windowfit::kit::model_files(fake.pdk(), "tt"); });
    ASSERT_TRUE(error);
    EXPECT_EQ(error->where.file, sections.string());
    EXPECT_EQ(error->where.line, 2);
}

}
