#include "device/interpolate.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstddef>
#include <iostream>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::device {
namespace {

struct Reference {
    double value = 0;
    double slope = 0;
};

int sign(double value)
{
    return (value > 0) - (value < 0);
}

// pchip on arbitrary nodes in its weighted-harmonic-mean form, with linear
// continuation beyond the ends
std::vector<double> reference_slopes(const std::vector<double>& x, const std::vector<double>& y)
{
    std::size_t n = x.size();
    std::vector<double> width(n - 1);
    std::vector<double> secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        width[k] = x[k + 1] - x[k];
        secant[k] = (y[k + 1] - y[k]) / width[k];
    }
    std::vector<double> slope(n);
    if (n == 2) {
        slope[0] = slope[1] = secant[0];
        return slope;
    }
    for (std::size_t k = 1; k + 1 < n; ++k) {
        if (secant[k - 1] * secant[k] <= 0)
            continue;
        double w1 = 2 * width[k] + width[k - 1];
        double w2 = width[k] + 2 * width[k - 1];
        slope[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
    }
    auto edge = [](double h0, double h1, double d0, double d1) {
        double d = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (sign(d) != sign(d0))
            return 0.0;
        if (sign(d0) != sign(d1) && std::abs(d) > std::abs(3 * d0))
            return 3 * d0;
        return d;
    };
    slope[0] = edge(width[0], width[1], secant[0], secant[1]);
    slope[n - 1] = edge(width[n - 2], width[n - 3], secant[n - 2], secant[n - 3]);
    return slope;
}

Reference reference_pchip(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t n = x.size();
    std::vector<double> slope = reference_slopes(x, y);
    if (at < x[0])
        return {y[0] + slope[0] * (at - x[0]), slope[0]};
    if (at > x[n - 1])
        return {y[n - 1] + slope[n - 1] * (at - x[n - 1]), slope[n - 1]};
    std::size_t k = 0;
    while (k + 2 < n && at > x[k + 1])
        ++k;
    double h = x[k + 1] - x[k];
    double t = (at - x[k]) / h;
    double value = (1 + 2 * t) * (1 - t) * (1 - t) * y[k] + t * (1 - t) * (1 - t) * h * slope[k] +
                   t * t * (3 - 2 * t) * y[k + 1] + t * t * (t - 1) * h * slope[k + 1];
    double derivative = 6 * t * (t - 1) / h * y[k] + (1 - t) * (1 - 3 * t) * slope[k] +
                        6 * t * (1 - t) / h * y[k + 1] + t * (3 * t - 2) * slope[k + 1];
    return {value, derivative};
}

std::vector<double> nodes(const Axis& axis)
{
    std::vector<double> result;
    for (int i = 0; i < axis.count; ++i)
        result.push_back(axis.at(i));
    return result;
}

std::vector<double> widened(const std::vector<float>& values)
{
    return std::vector<double>(values.begin(), values.end());
}

// the nested interpolation over whole axes, each level from the reference
double reference_nested(const Axis& slow, const Axis& middle, const Axis& fast, const std::vector<float>& block,
                        double z, double y, double x)
{
    std::vector<double> planes;
    for (int k = 0; k < slow.count; ++k) {
        std::vector<double> rows;
        for (int j = 0; j < middle.count; ++j) {
            auto begin = block.begin() + (static_cast<std::size_t>(k) * middle.count + j) * fast.count;
            std::vector<double> row(begin, begin + fast.count);
            rows.push_back(reference_pchip(nodes(fast), row, x).value);
        }
        planes.push_back(reference_pchip(nodes(middle), rows, y).value);
    }
    return reference_pchip(nodes(slow), planes, z).value;
}

double relative_error(double actual, double expected)
{
    return std::abs(actual - expected) / std::max(1.0, std::abs(expected));
}

// fixed data for the separable tables: each axis has limited slopes
// somewhere, and every product is exact in float
const Axis x_axis{-1, 0.5, 6};
const std::vector<double> x_data{2, 3, 5, 4.5, 7, 7.5};
const Axis y_axis{0, 0.25, 5};
const std::vector<double> y_data{1, 1.5, 3, 0.5, 1.25};
const Axis z_axis{-2, 1, 3};
const std::vector<double> z_data{3, 2, 2.5};

std::vector<float> separable_plane()
{
    std::vector<float> values;
    for (double g : y_data) {
        for (double f : x_data)
            values.push_back(static_cast<float>(g * f));
    }
    return values;
}

std::vector<float> separable_block()
{
    std::vector<float> values;
    for (double h : z_data) {
        for (double g : y_data) {
            for (double f : x_data)
                values.push_back(static_cast<float>(h * g * f));
        }
    }
    return values;
}

std::vector<float> random_values(std::size_t count, unsigned seed)
{
    std::mt19937 engine(seed);
    std::uniform_real_distribution<double> uniform(-1, 1);
    std::vector<float> values(count);
    for (float& value : values)
        value = static_cast<float>(uniform(engine));
    return values;
}

// true when a slope of either node of the interval is set by a limit: a sign
// change of the secants, or the end rule's zero or clip
bool limited(const std::vector<double>& y, int interval)
{
    int n = static_cast<int>(y.size());
    if (n < 3)
        return false;
    auto secant = [&](int k) { return y[k + 1] - y[k]; };
    auto node_limited = [&](int node) {
        if (node > 0 && node < n - 1)
            return secant(node - 1) * secant(node) <= 0;
        double end = node == 0 ? secant(0) : secant(n - 2);
        double next = node == 0 ? secant(1) : secant(n - 3);
        double slope = 1.5 * end - 0.5 * next;
        return sign(slope) != sign(end) || (sign(end) != sign(next) && std::abs(slope) > std::abs(3 * end));
    };
    return node_limited(interval) || node_limited(interval + 1);
}

int interval_of(const Axis& axis, double at)
{
    double position = (at - axis.start) / axis.step;
    return std::clamp(static_cast<int>(std::floor(position)), 0, axis.count - 2);
}

Table random_table(const Axis& vbs, const Axis& vgs, const Axis& vds, unsigned seed)
{
    Table table;
    table.geometry = "nfet_01v8 l=0.15 w=1";
    table.vbs = vbs;
    table.vgs = vgs;
    table.vds = vds;
    std::size_t size = static_cast<std::size_t>(vbs.count) * vgs.count * vds.count;
    for (int quantity = 0; quantity < quantity_count; ++quantity)
        table.values[quantity] = random_values(size, seed + quantity);
    table.junction = Axis{-2, 0.25, 17};
    for (double v : nodes(table.junction)) {
        table.drain_junction_charge.push_back(static_cast<float>(1e-15 * (0.8 * v + 0.1 * v * v)));
        table.source_junction_charge.push_back(static_cast<float>(1e-15 * (0.5 * v - 0.05 * v * v * v)));
    }
    return table;
}

template <typename Action>
std::string invalid_argument_message(Action action)
{
    try {
        action();
    } catch (const std::invalid_argument& error) {
        return error.what();
    }
    return "no std::invalid_argument thrown";
}

::testing::AssertionResult contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "'" << text << "' does not contain '" << part << "'";
}

// one axis

TEST(InterpolateOneAxis, ReproducesNodeValues)
{
    Axis axis{-1.25, 0.125, 14};
    std::vector<float> values = random_values(14, 11);
    for (int i = 0; i < axis.count; ++i) {
        Hermite1 result = interpolate(axis, values, axis.at(i));
        EXPECT_EQ(result.value, static_cast<double>(values[i])) << "node " << i;
        EXPECT_FALSE(result.outside) << "node " << i;
    }
}

TEST(InterpolateOneAxis, GridEndsAreInside)
{
    for (Axis axis : {Axis{-2.3, 0.05, 93}, Axis{-2.3, 0.1, 29}, Axis{-0.5, 0.1, 29}, Axis{-4.6, 0.01, 691}}) {
        std::vector<float> values = random_values(axis.count, 3);
        EXPECT_FALSE(interpolate(axis, values, axis.start).outside) << axis.start;
        EXPECT_FALSE(interpolate(axis, values, axis.end()).outside) << axis.end();
        EXPECT_NEAR(interpolate(axis, values, axis.end()).value, values.back(), 1e-12) << axis.end();
        EXPECT_TRUE(interpolate(axis, values, axis.start - 1e-6 * axis.step).outside) << axis.start;
        EXPECT_TRUE(interpolate(axis, values, axis.end() + 1e-6 * axis.step).outside) << axis.end();
    }
}

TEST(InterpolateOneAxis, HandCalculatedInterval)
{
    // secants 1, 2, 4 per step: node slopes 4/3 and 8/3 per step, end
    // slopes 1/2 and 5 per step; at a quarter of the middle interval the
    // hermite basis is 27/32, 5/32, 9/64 and -3/64
    Axis axis{-1, 0.5, 4};
    std::vector<float> values{0, 1, 3, 7};

    Hermite1 inside = interpolate(axis, values, -1 + 1.25 * 0.5);
    EXPECT_DOUBLE_EQ(inside.value, 11.0 / 8);
    EXPECT_DOUBLE_EQ(inside.slope, 5.0 / 3 / 0.5);

    Hermite1 below = interpolate(axis, values, -1.5);
    EXPECT_DOUBLE_EQ(below.value, -0.5);
    EXPECT_DOUBLE_EQ(below.slope, 1.0);
    EXPECT_TRUE(below.outside);

    Hermite1 above = interpolate(axis, values, 1.0);
    EXPECT_DOUBLE_EQ(above.value, 12);
    EXPECT_DOUBLE_EQ(above.slope, 10);
    EXPECT_TRUE(above.outside);
}

TEST(InterpolateOneAxis, EndSlopeRules)
{
    // secants d0 then d1 from the end: three-point slope (3 d0 - d1) / 2
    struct Case {
        double d0;
        double d1;
        double slope;
    };
    std::vector<Case> cases{
        {1, -0.5, 1.75},  // secants differ in sign, within 3 d0
        {1, -4, 3},       // secants differ in sign, clipped to 3 d0
        {1, 4, 0},        // sign of the slope differs from d0
        {1, 2, 0.5},      // plain three-point slope
        {0, 1, 0},        // flat end secant
    };
    Axis axis{0, 1, 3};
    for (const Case& test : cases) {
        for (double flip : {1.0, -1.0}) {
            double d0 = flip * test.d0;
            double d1 = flip * test.d1;
            double slope = flip * test.slope;

            std::vector<float> rising{0, static_cast<float>(d0), static_cast<float>(d0 + d1)};
            Hermite1 left = interpolate(axis, rising, -1);
            EXPECT_DOUBLE_EQ(left.slope, slope) << "left end, d0 " << d0 << ", d1 " << d1;
            EXPECT_DOUBLE_EQ(left.value, -slope) << "left end, d0 " << d0 << ", d1 " << d1;

            std::vector<float> mirrored{static_cast<float>(d0 + d1), static_cast<float>(d0), 0};
            Hermite1 right = interpolate(axis, mirrored, 3);
            EXPECT_DOUBLE_EQ(right.slope, -slope) << "right end, d0 " << d0 << ", d1 " << d1;
            EXPECT_DOUBLE_EQ(right.value, -slope) << "right end, d0 " << d0 << ", d1 " << d1;
        }
    }
}

TEST(InterpolateOneAxis, InteriorSlopes)
{
    Axis axis{0, 0.5, 6};

    // sign change at node 2, zero secant around node 4, harmonic mean at
    // node 1 (secants 2 and 6 per volt give 3)
    std::vector<float> values{0, 1, 4, 3, 3, 5};
    EXPECT_DOUBLE_EQ(interpolate(axis, values, 0.5).slope, 3);
    EXPECT_DOUBLE_EQ(interpolate(axis, values, 1.0).slope, 0);
    EXPECT_DOUBLE_EQ(interpolate(axis, values, 1.5).slope, 0);
    EXPECT_DOUBLE_EQ(interpolate(axis, values, 2.0).slope, 0);

    // the same with both orders of the unequal secants
    std::vector<float> reversed{5, 3, 3, 4, 1, 0};
    EXPECT_DOUBLE_EQ(interpolate(axis, reversed, 2.0).slope, -3);
    EXPECT_DOUBLE_EQ(interpolate(axis, reversed, 1.5).slope, 0);
}

TEST(InterpolateOneAxis, LinearDataExactEverywhere)
{
    Axis axis{-0.75, 0.25, 9};
    std::vector<float> values;
    for (double x : nodes(axis))
        values.push_back(static_cast<float>(0.5 - 1.5 * x));
    for (double at = -2.1; at <= 2.1; at += 0.0173) {
        Hermite1 result = interpolate(axis, values, at);
        EXPECT_NEAR(result.value, 0.5 - 1.5 * at, 1e-14) << "at " << at;
        EXPECT_NEAR(result.slope, -1.5, 1e-13) << "at " << at;
        EXPECT_EQ(result.outside, at < axis.start || at > axis.end()) << "at " << at;
    }
}

TEST(InterpolateOneAxis, TwoPointAxisIsLinear)
{
    Axis axis{1, 2, 2};
    std::vector<float> values{3, -1};
    for (double at : {-1.0, 1.0, 1.7, 3.0, 4.5}) {
        Hermite1 result = interpolate(axis, values, at);
        EXPECT_DOUBLE_EQ(result.value, 3 - 2 * (at - 1)) << "at " << at;
        EXPECT_DOUBLE_EQ(result.slope, -2) << "at " << at;
    }
}

TEST(InterpolateOneAxis, StepDataStayMonotone)
{
    Axis axis{-1, 0.25, 9};
    std::vector<float> rising{0, 0, 0, 0.02f, 0.5f, 0.98f, 1, 1, 1};
    std::vector<float> falling(rising.rbegin(), rising.rend());
    for (const std::vector<float>* values : {&rising, &falling}) {
        double direction = values == &rising ? 1 : -1;
        double previous = interpolate(axis, *values, axis.start).value;
        for (int k = 0; k + 1 < axis.count; ++k) {
            double low = std::min((*values)[k], (*values)[k + 1]);
            double high = std::max((*values)[k], (*values)[k + 1]);
            for (int step = 1; step <= 64; ++step) {
                double at = axis.at(k) + axis.step * step / 64;
                Hermite1 result = interpolate(axis, *values, at);
                EXPECT_GE(direction * (result.value - previous), 0) << "at " << at;
                EXPECT_GE(direction * result.slope, 0) << "at " << at;
                EXPECT_GE(result.value, low) << "at " << at;
                EXPECT_LE(result.value, high) << "at " << at;
                previous = result.value;
            }
        }
    }
}

TEST(InterpolateOneAxis, ContinuousValueAndSlopeAcrossNodesAndEnds)
{
    Axis axis{-0.5, 0.1, 12};
    std::vector<float> random = random_values(12, 5);
    std::vector<float> step{0, 0, 0, 0.02f, 0.5f, 0.98f, 1, 1, 1, 0.4f, 0.3f, 0.35f};
    double epsilon = 1e-9;
    for (const std::vector<float>* values : {&random, &step}) {
        for (int i = 0; i < axis.count; ++i) {
            Hermite1 before = interpolate(axis, *values, axis.at(i) - epsilon);
            Hermite1 after = interpolate(axis, *values, axis.at(i) + epsilon);
            EXPECT_NEAR(before.value, after.value, 1e-6) << "node " << i;
            EXPECT_NEAR(before.slope, after.slope, 1e-5) << "node " << i;
            EXPECT_EQ(before.outside, i == 0) << "node " << i;
            EXPECT_EQ(after.outside, i == axis.count - 1) << "node " << i;
        }
    }
}

TEST(InterpolateOneAxis, MatchesReferenceAtRandomPoints)
{
    Axis axis{-2.3, 0.05, 93};
    std::vector<float> values = random_values(93, 17);
    std::vector<double> x = nodes(axis);
    std::vector<double> y = widened(values);
    std::mt19937 engine(23);
    std::uniform_real_distribution<double> uniform(-2.5, 2.5);
    for (int sample = 0; sample < 200; ++sample) {
        double at = uniform(engine);
        Hermite1 result = interpolate(axis, values, at);
        Reference expected = reference_pchip(x, y, at);
        EXPECT_LT(relative_error(result.value, expected.value), 1e-12) << "at " << at;
        EXPECT_LT(relative_error(result.slope, expected.slope), 1e-10) << "at " << at;
    }
}

// nested

TEST(InterpolateNested, LinearDataExactEverywhere)
{
    Axis slow{-1, 0.5, 4};
    Axis middle{0, 0.25, 5};
    Axis fast{-0.5, 0.125, 7};
    auto plane_function = [](double y, double x) { return 0.25 + 2 * y - 0.75 * x; };
    auto block_function = [](double z, double y, double x) { return -1 + 0.5 * z + 2 * y - 0.75 * x; };

    std::vector<float> plane;
    for (double y : nodes(middle)) {
        for (double x : nodes(fast))
            plane.push_back(static_cast<float>(plane_function(y, x)));
    }
    std::vector<float> block;
    for (double z : nodes(slow)) {
        for (double y : nodes(middle)) {
            for (double x : nodes(fast))
                block.push_back(static_cast<float>(block_function(z, y, x)));
        }
    }

    for (double z : {-1.7, -1.0, -0.3, 0.5, 0.9}) {
        for (double y : {-0.4, 0.1, 0.6, 1.0, 1.3}) {
            for (double x : {-0.9, -0.2, 0.3, 0.7}) {
                Hermite2 flat = interpolate(middle, fast, plane, y, x);
                EXPECT_NEAR(flat.value, plane_function(y, x), 1e-13);
                EXPECT_NEAR(flat.gradient[0], 2, 1e-12);
                EXPECT_NEAR(flat.gradient[1], -0.75, 1e-12);

                Hermite3 solid = interpolate(slow, middle, fast, block, z, y, x);
                EXPECT_NEAR(solid.value, block_function(z, y, x), 1e-13);
                EXPECT_NEAR(solid.gradient[0], 0.5, 1e-12);
                EXPECT_NEAR(solid.gradient[1], 2, 1e-12);
                EXPECT_NEAR(solid.gradient[2], -0.75, 1e-12);
                bool outside = z < slow.start || z > slow.end() || y < middle.start || y > middle.end() ||
                               x < fast.start || x > fast.end();
                EXPECT_EQ(solid.outside, outside) << z << " " << y << " " << x;
            }
        }
    }
}

TEST(InterpolateNested, SeparableTwoAxes)
{
    std::vector<float> plane = separable_plane();
    std::vector<float> corners{plane.front(), plane[x_data.size() - 1], plane[plane.size() - x_data.size()],
                               plane.back()};
    std::sort(corners.begin(), corners.end());
    ASSERT_EQ(std::adjacent_find(corners.begin(), corners.end()), corners.end()) << "corner values repeat";

    // off the grid in both, the last interval of each, beyond each side
    std::vector<std::pair<double, double>> points{
        {0.37, -0.81}, {0.12, 0.27}, {0.91, 0.2},  {0.55, 1.38}, {0.93, 1.41}, {-0.2, 0.3},
        {1.3, 0.3},    {0.4, -1.6},  {0.4, 2.05}, {-0.1, -1.2}, {1.1, 1.7},
    };
    for (auto [y, x] : points) {
        Reference f = reference_pchip(nodes(x_axis), x_data, x);
        Reference g = reference_pchip(nodes(y_axis), y_data, y);
        Hermite2 result = interpolate(y_axis, x_axis, plane, y, x);
        EXPECT_LT(relative_error(result.value, f.value * g.value), 1e-13) << y << " " << x;
        EXPECT_LT(relative_error(result.gradient[0], f.value * g.slope), 1e-12) << y << " " << x;
        EXPECT_LT(relative_error(result.gradient[1], f.slope * g.value), 1e-12) << y << " " << x;
        bool outside = y < y_axis.start || y > y_axis.end() || x < x_axis.start || x > x_axis.end();
        EXPECT_EQ(result.outside, outside) << y << " " << x;
    }
}

TEST(InterpolateNested, SeparableThreeAxes)
{
    std::vector<float> block = separable_block();
    std::vector<float> corners;
    for (std::size_t z : {std::size_t{0}, z_data.size() - 1}) {
        for (std::size_t y : {std::size_t{0}, y_data.size() - 1}) {
            for (std::size_t x : {std::size_t{0}, x_data.size() - 1})
                corners.push_back(block[(z * y_data.size() + y) * x_data.size() + x]);
        }
    }
    std::sort(corners.begin(), corners.end());
    ASSERT_EQ(std::adjacent_find(corners.begin(), corners.end()), corners.end()) << "corner values repeat";

    struct Point {
        double z, y, x;
    };
    std::vector<Point> points{
        {-1.6, 0.37, -0.81}, {-0.3, 0.12, 0.27},  {-0.7, 0.91, 1.38}, {-1.2, 0.8, 1.21},
        {-2.4, 0.37, 0.2},   {0.6, 0.37, 0.2},    {-1.5, -0.3, 0.2},  {-1.5, 1.2, 0.2},
        {-1.5, 0.37, -1.4},  {-1.5, 0.37, 1.9},   {-2.2, -0.1, 1.8},  {0.3, 1.1, -1.3},
    };
    for (const Point& point : points) {
        Reference f = reference_pchip(nodes(x_axis), x_data, point.x);
        Reference g = reference_pchip(nodes(y_axis), y_data, point.y);
        Reference h = reference_pchip(nodes(z_axis), z_data, point.z);
        Hermite3 result = interpolate(z_axis, y_axis, x_axis, block, point.z, point.y, point.x);
        std::string where = std::to_string(point.z) + " " + std::to_string(point.y) + " " + std::to_string(point.x);
        EXPECT_LT(relative_error(result.value, f.value * g.value * h.value), 1e-13) << where;
        EXPECT_LT(relative_error(result.gradient[0], f.value * g.value * h.slope), 1e-12) << where;
        EXPECT_LT(relative_error(result.gradient[1], f.value * g.slope * h.value), 1e-12) << where;
        EXPECT_LT(relative_error(result.gradient[2], f.slope * g.value * h.value), 1e-12) << where;
        bool outside = point.z < z_axis.start || point.z > z_axis.end() || point.y < y_axis.start ||
                       point.y > y_axis.end() || point.x < x_axis.start || point.x > x_axis.end();
        EXPECT_EQ(result.outside, outside) << where;
    }
}

TEST(InterpolateNested, OutsideEachSideOfEachAxis)
{
    // each row is continued linearly, but the outer levels' limited slopes
    // make the result beyond an inner axis nonlinear, so the check is
    // against the nested reference and its central differences
    Axis slow{-1, 0.5, 5};
    Axis middle{-0.6, 0.2, 7};
    Axis fast{0, 0.1, 8};
    std::vector<float> block = random_values(5 * 7 * 8, 31);
    std::array<Axis, 3> axes{slow, middle, fast};
    std::array<double, 3> inside{-0.3, 0.07, 0.33};

    auto reference = [&](const std::array<double, 3>& at) {
        return reference_nested(slow, middle, fast, block, at[0], at[1], at[2]);
    };
    double delta = 1e-6;

    for (int axis = 0; axis < 3; ++axis) {
        for (int side = 0; side < 2; ++side) {
            double end = side == 0 ? axes[axis].start : axes[axis].end();
            std::array<double, 3> beyond = inside;
            beyond[axis] = end + (side == 0 ? -1 : 1) * 0.37 * axes[axis].step;

            Hermite3 result = interpolate(slow, middle, fast, block, beyond[0], beyond[1], beyond[2]);
            std::string where = "axis " + std::to_string(axis) + " side " + std::to_string(side);
            EXPECT_TRUE(result.outside) << where;
            EXPECT_NEAR(result.value, reference(beyond), 1e-12) << where;
            for (int component = 0; component < 3; ++component) {
                std::array<double, 3> up = beyond;
                std::array<double, 3> down = beyond;
                up[component] += delta;
                down[component] -= delta;
                double numeric = (reference(up) - reference(down)) / (2 * delta);
                EXPECT_NEAR(result.gradient[component], numeric, 1e-6 * (1 + std::abs(numeric)))
                    << where << " component " << component;
            }
        }
    }

    // along the slowest axis the continuation is linear in the end value and slope
    for (double end : {slow.start, slow.end()}) {
        double distance = (end == slow.start ? -1 : 1) * 0.61 * slow.step;
        Hermite3 edge = interpolate(slow, middle, fast, block, end, inside[1], inside[2]);
        Hermite3 beyond = interpolate(slow, middle, fast, block, end + distance, inside[1], inside[2]);
        EXPECT_FALSE(edge.outside);
        EXPECT_NEAR(beyond.value, edge.value + edge.gradient[0] * distance, 1e-12) << "end " << end;
        EXPECT_NEAR(beyond.gradient[0], edge.gradient[0], 1e-10) << "end " << end;
        EXPECT_NE(edge.gradient[0], 0) << "end " << end;
    }
}

TEST(InterpolateNested, GradientContinuousAtGridEnds)
{
    Axis slow{-1, 0.5, 5};
    Axis middle{-0.6, 0.2, 7};
    Axis fast{0, 0.1, 8};
    std::vector<float> block = random_values(5 * 7 * 8, 37);
    std::array<Axis, 3> axes{slow, middle, fast};
    std::array<double, 3> inside{0.2, -0.23, 0.47};
    double epsilon = 1e-9;

    for (int axis = 0; axis < 3; ++axis) {
        for (double end : {axes[axis].start, axes[axis].end()}) {
            std::array<double, 3> before = inside;
            std::array<double, 3> after = inside;
            before[axis] = end - epsilon;
            after[axis] = end + epsilon;
            Hermite3 low = interpolate(slow, middle, fast, block, before[0], before[1], before[2]);
            Hermite3 high = interpolate(slow, middle, fast, block, after[0], after[1], after[2]);
            std::string where = "axis " + std::to_string(axis) + " end " + std::to_string(end);
            EXPECT_NEAR(low.value, high.value, 1e-7) << where;
            for (int component = 0; component < 3; ++component)
                EXPECT_NEAR(low.gradient[component], high.gradient[component], 1e-5) << where << " " << component;
        }
    }
}

TEST(InterpolateNested, GradientMatchesFiniteDifferences)
{
    Axis vbs{-0.5, 0.1, 6};
    Axis vgs{-1.2, 0.05, 9};
    Axis vds{-1.2, 0.05, 10};
    Table table = random_table(vbs, vgs, vds, 41);

    std::mt19937 engine(43);
    auto coordinate = [&](const Axis& axis) {
        std::uniform_real_distribution<double> uniform(axis.start - 0.6 * axis.step, axis.end() + 0.6 * axis.step);
        return uniform(engine);
    };

    int outer_limited = 0;
    int middle_limited = 0;
    int outside = 0;
    double delta = 1e-6;
    for (int sample = 0; sample < 60; ++sample) {
        double gate = coordinate(vgs);
        double drain = coordinate(vds);
        double body = coordinate(vbs);
        Evaluation result = evaluate(table, gate, drain, body);
        outside += result.outside;
        EXPECT_NEAR(result.value[drain_current], reference_nested(vbs, vgs, vds, table.values[drain_current], body,
                                                                  gate, drain),
                    1e-12)
            << "sample " << sample;

        for (int quantity = 0; quantity < quantity_count; ++quantity) {
            std::array<double, 3> numeric{};
            for (int component = 0; component < 3; ++component) {
                std::array<double, 3> up{gate, drain, body};
                std::array<double, 3> down = up;
                up[component] += delta;
                down[component] -= delta;
                double high = evaluate(table, up[0], up[1], up[2]).value[quantity];
                double low = evaluate(table, down[0], down[1], down[2]).value[quantity];
                numeric[component] = (high - low) / (2 * delta);
                EXPECT_NEAR(result.gradient[quantity][component], numeric[component],
                            1e-6 * (1 + std::abs(numeric[component])))
                    << "sample " << sample << " quantity " << quantity << " component " << component;
            }
        }

        // the node values each outer level sees, to count limited slopes
        if (result.outside)
            continue;
        const std::vector<float>& currents = table.values[drain_current];
        std::size_t plane_size = static_cast<std::size_t>(vgs.count) * vds.count;
        std::vector<double> outer_nodes;
        for (int k = 0; k < vbs.count; ++k) {
            std::vector<float> slab(currents.begin() + k * plane_size, currents.begin() + (k + 1) * plane_size);
            outer_nodes.push_back(interpolate(vgs, vds, slab, gate, drain).value);
        }
        outer_limited += limited(outer_nodes, interval_of(vbs, body));

        int slab_index = interval_of(vbs, body);
        std::vector<double> middle_nodes;
        for (int j = 0; j < vgs.count; ++j) {
            auto row_begin = currents.begin() + slab_index * plane_size + j * vds.count;
            std::vector<float> row(row_begin, row_begin + vds.count);
            middle_nodes.push_back(interpolate(vds, row, drain).value);
        }
        middle_limited += limited(middle_nodes, interval_of(vgs, gate));
    }
    EXPECT_GE(outer_limited, 5);
    EXPECT_GE(middle_limited, 5);
    EXPECT_GE(outside, 5);
    std::cout << "of 60 points, " << outside << " outside; of those inside, limited slopes at " << outer_limited
              << " on the vbs level and " << middle_limited << " on the vgs level\n";
}

// evaluate

TEST(InterpolateEvaluate, MatchesThreeAxisInterpolation)
{
    Axis vbs{-1.8, 0.1, 24};
    Axis vgs{-2.3, 0.05, 20};
    Axis vds{-2.3, 0.05, 21};
    Table table = random_table(vbs, vgs, vds, 53);

    // inside, then beyond each side of one axis at a time, then of several
    struct Point {
        double vgs, vds, vbs;
        bool outside;
    };
    std::vector<Point> points{
        {-1.77, -1.51, -0.33, false}, {-2.31, -1.51, -0.33, true}, {-1.34, -1.51, -0.33, true},
        {-1.77, -2.31, -0.33, true},  {-1.77, -1.29, -0.33, true}, {-1.77, -1.51, -1.81, true},
        {-1.77, -1.51, 0.51, true},   {-2.4, -1.3, 0.6, true},     {-1.4, -1.22, -1.87, true},
    };
    for (const Point& point : points) {
        Evaluation result = evaluate(table, point.vgs, point.vds, point.vbs);
        std::string where = std::to_string(point.vgs) + " " + std::to_string(point.vds) + " " +
                            std::to_string(point.vbs);
        EXPECT_EQ(result.outside, point.outside) << where;
        for (int quantity = 0; quantity < quantity_count; ++quantity) {
            Hermite3 expected = interpolate(vbs, vgs, vds, table.values[quantity], point.vbs, point.vgs, point.vds);
            EXPECT_DOUBLE_EQ(result.value[quantity], expected.value) << where;
            EXPECT_DOUBLE_EQ(result.gradient[quantity][0], expected.gradient[1]) << where;
            EXPECT_DOUBLE_EQ(result.gradient[quantity][1], expected.gradient[2]) << where;
            EXPECT_DOUBLE_EQ(result.gradient[quantity][2], expected.gradient[0]) << where;
            EXPECT_EQ(expected.outside, point.outside) << where;
        }
    }

    // with the body tied, vbs is zero and inside whatever is passed
    EXPECT_FALSE(evaluate(table, -1.77, -1.51, 0.7, true).outside);
    EXPECT_TRUE(evaluate(table, -1.77, -1.29, 0.7, true).outside);
}

void expect_body_tied_matches(const Table& table)
{
    std::mt19937 engine(59);
    std::uniform_real_distribution<double> gate(table.vgs.start - 0.1, table.vgs.end() + 0.1);
    std::uniform_real_distribution<double> drain(table.vds.start - 0.1, table.vds.end() + 0.1);
    int body_slopes = 0;
    for (int sample = 0; sample < 40; ++sample) {
        double vgs = gate(engine);
        double vds = drain(engine);
        Evaluation full = evaluate(table, vgs, vds, 0);
        Evaluation tied = evaluate(table, vgs, vds, 0, true);
        Evaluation ignored = evaluate(table, vgs, vds, 0.3, true);
        for (int quantity = 0; quantity < quantity_count; ++quantity) {
            EXPECT_NEAR(tied.value[quantity], full.value[quantity], 1e-12) << sample << " " << quantity;
            EXPECT_NEAR(tied.gradient[quantity][0], full.gradient[quantity][0], 1e-10) << sample << " " << quantity;
            EXPECT_NEAR(tied.gradient[quantity][1], full.gradient[quantity][1], 1e-10) << sample << " " << quantity;
            EXPECT_EQ(tied.gradient[quantity][2], 0) << sample << " " << quantity;
            EXPECT_EQ(ignored.value[quantity], tied.value[quantity]) << sample << " " << quantity;
            body_slopes += full.gradient[quantity][2] != 0;
        }
        EXPECT_EQ(tied.outside, full.outside) << sample;
        EXPECT_EQ(tied.source_junction_charge, full.source_junction_charge) << sample;
        EXPECT_EQ(tied.drain_junction_charge, full.drain_junction_charge) << sample;
    }
    EXPECT_GT(body_slopes, 0);
}

TEST(InterpolateEvaluate, BodyTiedEqualsFullAtZero)
{
    Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-2.3, 0.05, 21}, 61);
    expect_body_tied_matches(table);
}

TEST(InterpolateEvaluate, BodyTiedWithZeroBetweenGridPoints)
{
    Table table = random_table(Axis{-1.85, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-2.3, 0.05, 21}, 67);
    expect_body_tied_matches(table);
}

TEST(InterpolateEvaluate, JunctionChargeAndCapacitance)
{
    Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 93}, Axis{-2.3, 0.05, 93}, 71);
    std::vector<double> x = nodes(table.junction);
    std::vector<double> drain = widened(table.drain_junction_charge);
    std::vector<double> source = widened(table.source_junction_charge);

    struct Point {
        double vds, vbs;
        bool outside;
    };
    for (const Point& point : {Point{0.4, -0.3, false}, Point{-1.13, -1.7, false}, Point{1.9, -0.3, true},
                               Point{-2.2, 0.1, true}}) {
        Evaluation result = evaluate(table, 0.3, point.vds, point.vbs);
        Reference expected_drain = reference_pchip(x, drain, point.vbs - point.vds);
        Reference expected_source = reference_pchip(x, source, point.vbs);
        std::string where = "vds " + std::to_string(point.vds) + " vbs " + std::to_string(point.vbs);
        EXPECT_NEAR(result.drain_junction_charge, expected_drain.value, 1e-27) << where;
        EXPECT_NEAR(result.drain_junction_capacitance, expected_drain.slope, 1e-26) << where;
        EXPECT_NEAR(result.source_junction_charge, expected_source.value, 1e-27) << where;
        EXPECT_NEAR(result.source_junction_capacitance, expected_source.slope, 1e-26) << where;
        EXPECT_EQ(result.outside, point.outside) << where;
    }

    // charge against a hand value: 0.8 v + 0.1 v^2 fC at the node -0.75 V
    Evaluation node = evaluate(table, 0.3, 0.45, -0.3);
    EXPECT_NEAR(node.drain_junction_charge, 1e-15 * (0.8 * -0.75 + 0.1 * 0.5625), 1e-22);
    EXPECT_GT(node.drain_junction_capacitance, 0);
}

// drain charge of the netlist drain on the reverse half

std::size_t bias_index(const Table& table, int body, int gate, int drain)
{
    return (static_cast<std::size_t>(body) * table.vgs.count + gate) * table.vds.count + drain;
}

double stored_source_charge(const Table& table, std::size_t at)
{
    return -(static_cast<double>(table.values[gate_charge][at]) + table.values[drain_charge][at] +
             table.values[body_charge][at]);
}

// the stored drain charge with the source charge at every node where
// polarity * vds is below zero
std::vector<float> turned_array(const Table& table)
{
    std::vector<float> values = table.values[drain_charge];
    for (int body = 0; body < table.vbs.count; ++body)
        for (int gate = 0; gate < table.vgs.count; ++gate)
            for (int drain = 0; drain < table.vds.count; ++drain) {
                if (table.polarity * table.vds.at(drain) >= -1e-9)
                    continue;
                std::size_t at = bias_index(table, body, gate, drain);
                values[at] = static_cast<float>(stored_source_charge(table, at));
            }
    return values;
}

// the first node past zero on the reverse side reads the source charge, zero
// itself and the first node on the normal side the stored drain charge
TEST(InterpolateEvaluate, TerminalDrainChargeAtTheNodesEitherSideOfZero)
{
    const int zero = 10;
    const int gate = 7;
    const int zero_body = 18;
    for (int polarity : {1, -1}) {
        Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-0.5, 0.05, 21}, 73);
        table.polarity = polarity;
        ASSERT_NEAR(table.vds.at(zero), 0, 1e-12);
        ASSERT_NEAR(table.vbs.at(zero_body), 0, 1e-12);

        for (bool tied : {false, true}) {
            int body = tied ? zero_body : 5;
            auto read = [&](int drain, DrainCharge of) {
                return evaluate(table, table.vgs.at(gate), table.vds.at(drain), table.vbs.at(body), tied,
                                drain_current, quantity_count, of)
                    .value[drain_charge];
            };
            std::string where = "polarity " + std::to_string(polarity) + (tied ? ", body tied" : "");

            std::size_t reverse = bias_index(table, body, gate, zero - polarity);
            EXPECT_NEAR(read(zero - polarity, DrainCharge::of_terminal), stored_source_charge(table, reverse), 1e-6)
                << where;
            EXPECT_NEAR(read(zero - polarity, DrainCharge::as_swept), table.values[drain_charge][reverse], 1e-12)
                << where;
            EXPECT_GT(std::abs(stored_source_charge(table, reverse) - table.values[drain_charge][reverse]), 1e-3)
                << where;
            for (int drain : {zero, zero + polarity}) {
                double stored = table.values[drain_charge][bias_index(table, body, gate, drain)];
                EXPECT_NEAR(read(drain, DrainCharge::of_terminal), stored, 1e-12) << where << ", node " << drain;
                EXPECT_NEAR(read(drain, DrainCharge::as_swept), stored, 1e-12) << where << ", node " << drain;
            }
        }
    }
}

void expect_terminal_drain_charge(const Table& table, unsigned seed)
{
    std::vector<float> turned = turned_array(table);
    std::size_t plane = static_cast<std::size_t>(table.vgs.count) * table.vds.count;
    int zero_body = static_cast<int>(std::lround(-table.vbs.start / table.vbs.step));
    std::vector<float> turned_slab(turned.begin() + zero_body * plane, turned.begin() + (zero_body + 1) * plane);

    std::mt19937 engine(seed);
    std::uniform_real_distribution<double> gate(table.vgs.start - 0.1, table.vgs.end() + 0.1);
    std::uniform_real_distribution<double> body(table.vbs.start - 0.1, table.vbs.end() + 0.1);
    std::uniform_real_distribution<double> near_zero(-0.16, 0.16);
    std::uniform_real_distribution<double> anywhere(table.vds.start - 0.1, table.vds.end() + 0.1);
    int turned_reads = 0;
    for (int sample = 0; sample < 80; ++sample) {
        double vgs = gate(engine);
        double vds = sample % 2 == 0 ? near_zero(engine) : anywhere(engine);
        double vbs = body(engine);
        std::string where = "polarity " + std::to_string(table.polarity) + " sample " + std::to_string(sample);

        Evaluation swept = evaluate(table, vgs, vds, vbs);
        Evaluation terminal =
            evaluate(table, vgs, vds, vbs, false, drain_current, quantity_count, DrainCharge::of_terminal);
        Hermite3 expected = interpolate(table.vbs, table.vgs, table.vds, turned, vbs, vgs, vds);
        EXPECT_NEAR(terminal.value[drain_charge], expected.value, 1e-12) << where;
        EXPECT_NEAR(terminal.gradient[drain_charge][0], expected.gradient[1], 1e-10) << where;
        EXPECT_NEAR(terminal.gradient[drain_charge][1], expected.gradient[2], 1e-10) << where;
        EXPECT_NEAR(terminal.gradient[drain_charge][2], expected.gradient[0], 1e-10) << where;
        turned_reads += terminal.value[drain_charge] != swept.value[drain_charge];

        Evaluation tied =
            evaluate(table, vgs, vds, vbs, true, drain_current, quantity_count, DrainCharge::of_terminal);
        Hermite2 expected_tied = interpolate(table.vgs, table.vds, turned_slab, vgs, vds);
        EXPECT_NEAR(tied.value[drain_charge], expected_tied.value, 1e-12) << where << " body tied";
        EXPECT_NEAR(tied.gradient[drain_charge][0], expected_tied.gradient[0], 1e-10) << where << " body tied";
        EXPECT_NEAR(tied.gradient[drain_charge][1], expected_tied.gradient[1], 1e-10) << where << " body tied";
        EXPECT_EQ(tied.gradient[drain_charge][2], 0) << where << " body tied";

        // every other quantity, the junctions and the outside flag as swept
        for (int quantity = 0; quantity < quantity_count; ++quantity) {
            if (quantity == drain_charge)
                continue;
            EXPECT_EQ(terminal.value[quantity], swept.value[quantity]) << where << " quantity " << quantity;
            EXPECT_EQ(terminal.gradient[quantity], swept.gradient[quantity]) << where << " quantity " << quantity;
        }
        EXPECT_EQ(terminal.drain_junction_charge, swept.drain_junction_charge) << where;
        EXPECT_EQ(terminal.source_junction_charge, swept.source_junction_charge) << where;
        EXPECT_EQ(terminal.outside, swept.outside) << where;

        // a reading of the charges alone turns the same way
        Evaluation charges =
            evaluate(table, vgs, vds, vbs, false, gate_charge, quantity_count, DrainCharge::of_terminal);
        EXPECT_EQ(charges.value[drain_charge], terminal.value[drain_charge]) << where;
    }
    EXPECT_GE(turned_reads, 20) << "polarity " << table.polarity;
}

TEST(InterpolateEvaluate, TerminalDrainChargeInterpolatesTheTurnedNodes)
{
    for (int polarity : {1, -1}) {
        Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-0.5, 0.05, 21}, 79);
        table.polarity = polarity;
        expect_terminal_drain_charge(table, 83);
    }
}

TEST(InterpolateEvaluate, TerminalDrainChargeWithZeroBetweenGridPoints)
{
    for (int polarity : {1, -1}) {
        Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-0.52, 0.05, 21}, 89);
        table.polarity = polarity;
        expect_terminal_drain_charge(table, 97);
    }
}

// a reading whose nodes all lie on the normal side is the swept one, and one
// interval further in a node of the reverse side joins it
TEST(InterpolateEvaluate, TerminalDrainChargeReachesOneIntervalPastZero)
{
    Table table = random_table(Axis{-1.8, 0.1, 24}, Axis{-2.3, 0.05, 20}, Axis{-0.5, 0.05, 21}, 101);
    auto reads = [&](double vds) {
        Evaluation swept = evaluate(table, -1.01, vds, -0.42);
        Evaluation terminal =
            evaluate(table, -1.01, vds, -0.42, false, drain_current, quantity_count, DrainCharge::of_terminal);
        return std::pair{swept.value[drain_charge], terminal.value[drain_charge]};
    };
    auto [swept_beyond, terminal_beyond] = reads(0.07);
    EXPECT_EQ(terminal_beyond, swept_beyond);
    auto [swept_next, terminal_next] = reads(0.03);
    EXPECT_NE(terminal_next, swept_next);
}

// errors

TEST(InterpolateErrors, OnePointAxis)
{
    std::string message = invalid_argument_message([] { interpolate(Axis{0, 0.1, 1}, {1.0f}, 0.0); });
    EXPECT_TRUE(contains(message, "the axis has 1 point; interpolation needs at least 2"));
    EXPECT_NO_THROW(interpolate(Axis{0, 0.1, 2}, {1.0f, 2.0f}, 0.0));

    message = invalid_argument_message(
        [] { interpolate(Axis{0, 0.1, 3}, Axis{0, 0.1, 1}, std::vector<float>(3), 0.0, 0.0); });
    EXPECT_TRUE(contains(message, "the fast axis has 1 point"));

    Table table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 1}, Axis{0, 0.1, 4}, 73);
    message = invalid_argument_message([&] { evaluate(table, 0, 0, 0); });
    EXPECT_TRUE(contains(message, "table nfet_01v8 l=0.15 w=1: vgs axis has 1 point"));

    table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 2}, Axis{0, 0.1, 4}, 73);
    EXPECT_NO_THROW(evaluate(table, 0, 0, 0));
    table.vds.step = 0;
    message = invalid_argument_message([&] { evaluate(table, 0, 0, 0); });
    EXPECT_TRUE(contains(message, "vds axis has start 0 and step 0"));
    EXPECT_TRUE(contains(message, "positive step"));
}

TEST(InterpolateErrors, ArraySizeMismatch)
{
    Axis axis{0, 0.1, 4};
    for (std::size_t size : {3, 5}) {
        std::string message = invalid_argument_message([&] { interpolate(axis, std::vector<float>(size), 0.1); });
        EXPECT_TRUE(contains(message, "the array holds " + std::to_string(size) + " values but the axis points give 4"));
    }
    std::string message = invalid_argument_message(
        [&] { interpolate(axis, Axis{0, 0.1, 3}, std::vector<float>(13), 0.1, 0.1); });
    EXPECT_TRUE(contains(message, "the array holds 13 values but the two axes give 12"));
    message = invalid_argument_message(
        [&] { interpolate(axis, axis, Axis{0, 0.1, 2}, std::vector<float>(31), 0.1, 0.1, 0.1); });
    EXPECT_TRUE(contains(message, "the array holds 31 values but the three axes give 32"));

    Table table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 5}, Axis{0, 0.1, 4}, 79);
    table.values[body_charge].pop_back();
    message = invalid_argument_message([&] { evaluate(table, 0.1, 0.1, 0); });
    EXPECT_TRUE(contains(message, "table nfet_01v8 l=0.15 w=1: body_charge holds 59 values but the vbs, vgs and "
                                  "vds axes give 60"));

    table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 5}, Axis{0, 0.1, 4}, 79);
    table.values[gate_current].push_back(0);
    message = invalid_argument_message([&] { evaluate(table, 0.1, 0.1, 0); });
    EXPECT_TRUE(contains(message, "gate_current holds 61 values"));

    table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 5}, Axis{0, 0.1, 4}, 79);
    table.source_junction_charge.pop_back();
    message = invalid_argument_message([&] { evaluate(table, 0.1, 0.1, 0); });
    EXPECT_TRUE(contains(message, "source_junction_charge holds 16 values but the junction axis points give 17"));
}

TEST(InterpolateErrors, BiasNotANumber)
{
    Table table = random_table(Axis{-0.2, 0.1, 3}, Axis{0, 0.1, 5}, Axis{0, 0.1, 4}, 83);
    std::string message = invalid_argument_message(
        [&] { evaluate(table, 0.1, std::numeric_limits<double>::quiet_NaN(), 0); });
    EXPECT_TRUE(contains(message, "vds is nan; it must be finite"));
    message = invalid_argument_message(
        [&] { interpolate(Axis{0, 0.1, 3}, {1, 2, 3}, std::numeric_limits<double>::infinity()); });
    EXPECT_TRUE(contains(message, "the coordinate is inf; it must be finite"));
}

// speed

TEST(InterpolateTiming, PrintsEvaluationTime)
{
    Axis vbs{-2.3, 0.1, 29};
    Axis bias{-2.3, 0.05, 93};
    Table table = random_table(vbs, bias, bias, 89);

    // points spread over the table, which miss the cache, and a walk in
    // 2 mV steps as successive iterations of one device make
    std::mt19937 engine(97);
    std::uniform_real_distribution<double> terminal(-1.8, 1.8);
    std::uniform_real_distribution<double> body(-1.8, 0);
    std::uniform_real_distribution<double> step(-0.002, 0.002);
    std::vector<std::array<double, 3>> spread(1 << 14);
    for (auto& point : spread)
        point = {terminal(engine), terminal(engine), body(engine)};
    std::vector<std::array<double, 3>> walk(1 << 14);
    std::array<double, 3> position{0.4, 0.9, -0.4};
    for (auto& point : walk) {
        for (double& coordinate : position)
            coordinate = std::clamp(coordinate + step(engine), -1.8, 0.0);
        point = position;
    }

    auto time = [&](const std::vector<std::array<double, 3>>& points, bool body_tied) {
        double sum = 0;
        int passes = 16;
        auto start = std::chrono::steady_clock::now();
        for (int pass = 0; pass < passes; ++pass) {
            for (const auto& point : points) {
                Evaluation result = evaluate(table, point[0], point[1], point[2], body_tied);
                sum += result.value[drain_current] + result.gradient[drain_charge][1];
            }
        }
        std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
        EXPECT_TRUE(std::isfinite(sum));
        return elapsed.count() / (passes * points.size()) * 1e9;
    };

    std::cout << "evaluation on a 29 x 93 x 93 table, full and body-tied: " << time(spread, false) << " and "
              << time(spread, true) << " ns at spread points, " << time(walk, false) << " and " << time(walk, true)
              << " ns along a walk\n";
}

}
}
