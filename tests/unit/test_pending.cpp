#include "app/pending.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdio>
#include <fstream>

namespace windowfit {
namespace {

using app::PendingRow;

std::vector<std::string> judge(const std::string& key, const std::string& reason)
{
    return app::pending_violations({PendingRow{1, key, reason}}, "windowfit", "signoff/pending");
}

TEST(PendingGuard, AccuracyCheckRowsFail)
{
    EXPECT_EQ(judge("windowfit:spec:worst_voltage_error", "2 uV over the bound").size(), 1u);
    EXPECT_EQ(judge("windowfit:arcs:sky130_fd_sc_hd__inv_1", "4% off at one point").size(), 1u);
    EXPECT_EQ(judge("windowfit:reference", "median 31%").size(), 1u);
    EXPECT_EQ(judge("windowfit:goals", "over").size(), 1u);
    EXPECT_EQ(judge("windowfit-ss:spec:kit_median", "31%").size(), 1u);
}

TEST(PendingGuard, ToolRowPassesOnlyForLogicAndArcs)
{
    EXPECT_TRUE(judge("windowfit:arcs:sky130_sram_1kbyte_1rw1r_32x256_8", "tool: the logic run did not finish").empty());
    EXPECT_TRUE(judge("windowfit:logic:sky130_sram_1kbyte_1rw1r_32x256_8", "tool: the logic run did not finish").empty());
    EXPECT_EQ(judge("windowfit:reference", "tool: signoff can't read it").size(), 1u);
    EXPECT_EQ(judge("windowfit:spec:worst_voltage_error", "tool: anything").size(), 1u);
    // the reason must start with the word, not merely hold it
    EXPECT_EQ(judge("windowfit:arcs:x", "see tool: later").size(), 1u);
}

TEST(PendingGuard, ProjectKeysNeverUseACheckName)
{
    EXPECT_EQ(judge("plan:spec:dc_voltage_error", "not built yet").size(), 1u);
    EXPECT_EQ(judge("miss:reference", "misses by 3 fV").size(), 1u);
    EXPECT_EQ(judge("miss:arcs:inv_1", "4% off").size(), 1u);
    EXPECT_TRUE(judge("plan:measure:slow-end-slews", "not built").empty());
}

TEST(PendingGuard, LeftOutPartStatesAFigureWithItsUnit)
{
    EXPECT_EQ(judge("windowfit:liberty:tt_025C_1v80/present", "left out of the sky130 kit").size(), 1u);
    EXPECT_EQ(judge("windowfit:liberty:tt_025C_1v80/present", "see issue #12").size(), 1u);
    EXPECT_EQ(judge("windowfit:liberty:/present", "3%").size(), 1u);
    EXPECT_TRUE(judge("windowfit:liberty:tt_025C_1v80/present", "median 287%").empty());
    EXPECT_TRUE(judge("windowfit:liberty:csb0/ss_100C_1v40/present", "worst check point 7.2 ps over 5 ps").empty());
}

TEST(PendingGuard, ToolRowNamesThisConfigurationAndSaysWhat)
{
    EXPECT_EQ(judge("*:arcs:inv_1", "tool: x").size(), 1u);
    EXPECT_EQ(judge("windowfit:arcs", "tool:").size(), 1u);
    EXPECT_EQ(judge("windowfit:arcs", "tool:   ").size(), 1u);
    EXPECT_TRUE(judge("windowfit-ss:arcs", "tool: the logic run did not finish").empty());
}

TEST(PendingGuard, PartsNotBuiltAndLeftOutParts)
{
    EXPECT_TRUE(judge("plan:tran", "the transient solver is not built").empty());
    EXPECT_TRUE(judge("miss:mna-random:17", "singular matrix, clean topology").empty());
    EXPECT_TRUE(judge("windowfit:liberty:tt_025C_1v80/present", "kit median 287% against 25%").empty());
    EXPECT_EQ(judge("windowfit:liberty:tt_025C_1v80/present", "misses the kit median").size(), 1u);
    EXPECT_EQ(judge("windowfit:liberty:tt_025C_1v80", "left out, 287%").size(), 1u);
    EXPECT_EQ(judge("windowfit:faults", "not built").size(), 1u);
    EXPECT_EQ(judge("other:spec:x", "3").size(), 1u);
}

std::string write_temporary(const std::string& text)
{
    std::string path = ::testing::TempDir() + "pending_test_list_" + std::to_string(getpid());
    std::ofstream(path) << text;
    return path;
}

TEST(PendingGuard, ReadsRowsAndComments)
{
    auto rows = app::read_pending(write_temporary("# not built\nplan:tran   the transient solver\n\nplan:device  tables\n"));
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].line, 2);
    EXPECT_EQ(rows[0].key, "plan:tran");
    EXPECT_EQ(rows[0].reason, "the transient solver");
    EXPECT_EQ(rows[1].line, 4);
}

TEST(PendingGuard, GarbledOrMissingListFails)
{
    try {
        app::read_pending(write_temporary("plan:tran   fine\nplan:device\n"));
        ADD_FAILURE() << "a row with no reason was read";
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find(":2:"), std::string::npos) << error.what();
    }
    EXPECT_ANY_THROW(app::read_pending(write_temporary("nocolon  reason\n")));
    EXPECT_ANY_THROW(app::read_pending(write_temporary("  plan:tran  indented\n")));
    EXPECT_ANY_THROW(app::read_pending(::testing::TempDir() + "no_such_pending_list"));
}


// the left-out parts a run generates must be exactly those listed
TEST(PendingLeftOut, SameSetsInAnyOrderPass)
{
    std::vector<PendingRow> listed{{3, "plan:cell:x", "not built"},
                                   {4, "windowfit:liberty:sky130_fd_sc_hd__inv_4/ss_100C_1v40/present", "7% off"},
                                   {5, "windowfit:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "6% off"}};
    std::vector<PendingRow> generated{{2, "windowfit:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "6.1% off"},
                                      {3, "windowfit:liberty:sky130_fd_sc_hd__inv_4/ss_100C_1v40/present", "7% off"}};
    EXPECT_TRUE(app::left_out_differences(listed, generated, "windowfit").empty());
    EXPECT_TRUE(app::left_out_differences({}, {}, "windowfit").empty());
}

TEST(PendingLeftOut, PartMissingFromEitherSideFails)
{
    PendingRow inv{1, "windowfit:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "6% off"};
    PendingRow nand{2, "windowfit:liberty:sky130_fd_sc_hd__nand2_1/ff_100C_1v65/present", "9% off"};
    auto extra_run = app::left_out_differences({inv}, {inv, nand}, "windowfit");
    ASSERT_EQ(extra_run.size(), 1u);
    EXPECT_NE(extra_run[0].find("nand2_1/ff_100C_1v65/present: left out by the run and not on the pending list"),
              std::string::npos);
    auto extra_list = app::left_out_differences({inv, nand}, {nand}, "windowfit");
    ASSERT_EQ(extra_list.size(), 1u);
    EXPECT_NE(extra_list[0].find("inv_1/tt_025C_1v80/present: on the pending list but not left out by the run"),
              std::string::npos);
}

// rows of other configurations and other checks take no part
TEST(PendingLeftOut, OtherRowsAreIgnored)
{
    std::vector<PendingRow> listed{{1, "other:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "6% off"},
                                   {2, "windowfit:logic:sky130_sram_1kbyte_1rw1r_32x256_8", "tool: no end"}};
    EXPECT_TRUE(app::left_out_differences(listed, {}, "windowfit").empty());
}
}
}
