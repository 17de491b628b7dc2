#include "device/interpolate.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <sstream>
#include <stdexcept>
#include <string>

namespace windowfit::device {

namespace {

// a value with its derivatives against the coordinates of the inner levels
template <int N>
struct Dual {
    double value = 0;
    std::array<double, N> derivative{};
};

template <int N>
Dual<N> operator-(const Dual<N>& left, const Dual<N>& right)
{
    Dual<N> result;
    result.value = left.value - right.value;
    for (int i = 0; i < N; ++i)
        result.derivative[i] = left.derivative[i] - right.derivative[i];
    return result;
}

template <int N>
Dual<N> scaled(double factor, const Dual<N>& dual)
{
    Dual<N> result;
    result.value = factor * dual.value;
    for (int i = 0; i < N; ++i)
        result.derivative[i] = factor * dual.derivative[i];
    return result;
}

int sign(double value)
{
    return (value > 0) - (value < 0);
}

// harmonic mean of two node differences of one sign, else zero; selected
// arithmetically rather than by a branch, which data of mixed sign would
// mispredict about half the time. The 1e300 keeps the dropped quotient a
// finite zero.
template <int N>
[[gnu::always_inline]] inline Dual<N> interior_slope(const Dual<N>& before, const Dual<N>& after)
{
    double keep = before.value * after.value > 0;
    double inverse = 1 / (before.value + after.value + (1 - keep) * 1e300);
    double scale = 2 * keep * inverse * inverse;
    double before_weight = scale * after.value * after.value;
    double after_weight = scale * before.value * before.value;
    Dual<N> result;
    result.value = 2 * keep * before.value * after.value * inverse;
    for (int i = 0; i < N; ++i)
        result.derivative[i] = before_weight * before.derivative[i] + after_weight * after.derivative[i];
    return result;
}

// one-sided three-point slope at a grid end, limited as pchip does
template <int N>
[[gnu::always_inline]] inline Dual<N> end_slope(const Dual<N>& end, const Dual<N>& next)
{
    Dual<N> slope = scaled(1.5, end) - scaled(0.5, next);
    if (sign(slope.value) != sign(end.value))
        return Dual<N>{};
    if (sign(end.value) != sign(next.value) && std::abs(slope.value) > std::abs(3 * end.value))
        return scaled(3.0, end);
    return slope;
}

// where a coordinate falls on an axis and the hermite weights there; slopes
// are kept per grid step, so the value weights need no step
struct Place {
    int interval = 0;
    bool before = false;  // node interval - 1 exists
    bool after = false;   // node interval + 2 exists
    bool linear = false;
    bool outside = false;

    // of node interval, node interval + 1 and their two slopes
    std::array<double, 4> weight{};
    std::array<double, 4> slope_weight{};

    int first() const { return before ? 0 : 1; }
    int last() const { return after ? 3 : 2; }
};

// a coordinate within 1e-9 of a step beyond an end is inside, so that an
// end computed as start + step * (count - 1) is not reported outside; the
// cubic there differs from the line by a square of that
Place locate(const Axis& axis, double at)
{
    Place place;
    int last = axis.count - 1;
    double inverse = 1 / axis.step;
    double position = (at - axis.start) * inverse;
    double tolerance = 1e-9;

    if (position < -tolerance) {
        place.interval = 0;
        place.outside = true;
        place.weight = {1, 0, position, 0};
        place.slope_weight = {0, 0, inverse, 0};
    } else if (position > last + tolerance) {
        place.interval = last - 1;
        place.outside = true;
        place.weight = {0, 1, 0, position - last};
        place.slope_weight = {0, 0, 0, inverse};
    } else {
        place.interval = std::clamp(static_cast<int>(position), 0, last - 1);
        double t = position - place.interval;
        double t2 = t * t;
        double t3 = t2 * t;
        place.weight = {2 * t3 - 3 * t2 + 1, 3 * t2 - 2 * t3, t3 - 2 * t2 + t, t3 - t2};
        place.slope_weight = {(6 * t2 - 6 * t) * inverse, (6 * t - 6 * t2) * inverse, (3 * t2 - 4 * t + 1) * inverse,
                              (3 * t2 - 2 * t) * inverse};
    }

    place.linear = axis.count == 2;
    place.before = place.interval > 0;
    place.after = place.interval + 2 <= last;
    return place;
}

// one hermite interval from nodes interval - 1 to interval + 2 (node[0] to
// node[3]); the result gains the derivative along this axis. The kernels are
// forced inline because gcc at -O2 keeps them out of line, which doubles the
// time of an evaluation.
template <int N>
[[gnu::always_inline]] inline Dual<N + 1> along(const Place& place, const Dual<N>* node)
{
    Dual<N> centre = node[2] - node[1];
    Dual<N> left;
    Dual<N> right;
    if (place.linear) {
        left = centre;
        right = centre;
    } else if (!place.before) {
        Dual<N> after = node[3] - node[2];
        left = end_slope(centre, after);
        right = interior_slope(centre, after);
    } else if (!place.after) {
        Dual<N> before = node[1] - node[0];
        left = interior_slope(before, centre);
        right = end_slope(centre, before);
    } else {
        left = interior_slope(node[1] - node[0], centre);
        right = interior_slope(centre, node[3] - node[2]);
    }

    const std::array<double, 4>& w = place.weight;
    const std::array<double, 4>& s = place.slope_weight;
    Dual<N + 1> result;
    result.value = w[0] * node[1].value + w[1] * node[2].value + w[2] * left.value + w[3] * right.value;
    for (int i = 0; i < N; ++i) {
        result.derivative[i] = w[0] * node[1].derivative[i] + w[1] * node[2].derivative[i] +
                               w[2] * left.derivative[i] + w[3] * right.derivative[i];
    }
    result.derivative[N] = s[0] * node[1].value + s[1] * node[2].value + s[2] * left.value + s[3] * right.value;
    return result;
}

[[gnu::always_inline]] inline Dual<1> along_row(const Place& x, const float* row)
{
    std::array<Dual<0>, 4> node;
    for (int i = x.first(); i <= x.last(); ++i)
        node[i].value = row[x.interval - 1 + i];
    return along(x, node.data());
}

[[gnu::always_inline]] inline Dual<2> along_plane(const Place& y, const Place& x, const float* plane, int row_length)
{
    std::array<Dual<1>, 4> node;
    for (int i = y.first(); i <= y.last(); ++i)
        node[i] = along_row(x, plane + static_cast<std::ptrdiff_t>(y.interval - 1 + i) * row_length);
    return along(y, node.data());
}

Dual<3> along_block(const Place& z, const Place& y, const Place& x, const float* block, int column_length,
                    int row_length)
{
    std::ptrdiff_t plane_size = static_cast<std::ptrdiff_t>(column_length) * row_length;
    std::array<Dual<2>, 4> node;
    for (int i = z.first(); i <= z.last(); ++i)
        node[i] = along_plane(y, x, block + (z.interval - 1 + i) * plane_size, row_length);
    return along(z, node.data());
}

// checks

std::string text(double value)
{
    std::ostringstream stream;
    stream.precision(12);
    stream << value;
    return stream.str();
}

// messages are built only on failure, because evaluate checks its table on
// every call
std::string prefix(const std::string* geometry)
{
    return geometry ? "table " + *geometry + ": " : std::string();
}

void check_axis(const Axis& axis, const std::string* geometry, const char* name)
{
    if (axis.count < 2) {
        throw std::invalid_argument(prefix(geometry) + name + " axis has " + std::to_string(axis.count) +
                                    (axis.count == 1 ? " point" : " points") + "; interpolation needs at least 2");
    }
    if (!(axis.step > 0) || !std::isfinite(axis.step) || !std::isfinite(axis.start)) {
        throw std::invalid_argument(prefix(geometry) + name + " axis has start " + text(axis.start) + " and step " +
                                    text(axis.step) + "; it needs a finite start and a positive step");
    }
}

void check_size(std::size_t size, std::size_t expected, const std::string* geometry, const char* name,
                const char* axes)
{
    if (size != expected) {
        throw std::invalid_argument(prefix(geometry) + name + " holds " + std::to_string(size) + " values but " +
                                    axes + " give " + std::to_string(expected));
    }
}

void check_coordinate(double at, const char* name)
{
    if (!std::isfinite(at))
        throw std::invalid_argument(std::string(name) + " is " + text(at) + "; it must be finite");
}

std::size_t points(const Axis& axis)
{
    return static_cast<std::size_t>(axis.count);
}

// index of the grid point at zero, or -1
int zero_index(const Axis& axis)
{
    double position = -axis.start / axis.step;
    double nearest = std::round(position);
    if (std::abs(position - nearest) > 1e-9 || nearest < 0 || nearest > axis.count - 1)
        return -1;
    return static_cast<int>(nearest);
}

bool on_reverse_half(const Table& table, int drain_index)
{
    return table.polarity * table.vds.at(drain_index) < -1e-9 * table.vds.step;
}

bool reaches_reverse_half(const Table& table, const Place& x)
{
    for (int i = x.first(); i <= x.last(); ++i)
        if (on_reverse_half(table, x.interval - 1 + i))
            return true;
    return false;
}

// the drain charge at the nodes one reading touches, the source charge
// standing on the reverse half, in a block of four nodes per axis that the
// kernels read with every interval moved to 1; slab is the body index of a
// body-tied reading, else -1
std::array<float, 64> turned_drain_charge(const Table& table, int slab, const Place& z, const Place& y, const Place& x)
{
    const float* gate = table.values[gate_charge].data();
    const float* drain = table.values[drain_charge].data();
    const float* body = table.values[body_charge].data();
    std::array<bool, 4> reverse{};
    for (int i = x.first(); i <= x.last(); ++i)
        reverse[static_cast<std::size_t>(i)] = on_reverse_half(table, x.interval - 1 + i);

    std::array<float, 64> nodes{};
    int first = slab >= 0 ? 0 : z.first();
    int last = slab >= 0 ? 0 : z.last();
    for (int k = first; k <= last; ++k) {
        int body_index = slab >= 0 ? slab : z.interval - 1 + k;
        for (int j = y.first(); j <= y.last(); ++j) {
            std::size_t row = (static_cast<std::size_t>(body_index) * table.vgs.count + (y.interval - 1 + j)) *
                                  table.vds.count +
                              (x.interval - 1);
            float* out = &nodes[static_cast<std::size_t>((k * 4 + j) * 4)];
            for (int i = x.first(); i <= x.last(); ++i) {
                std::size_t at = row + static_cast<std::size_t>(i);
                double value = drain[at];
                if (reverse[static_cast<std::size_t>(i)])
                    value = -(static_cast<double>(gate[at]) + drain[at] + body[at]);
                out[i] = static_cast<float>(value);
            }
        }
    }
    return nodes;
}

Place moved_to_block(const Place& place)
{
    Place moved = place;
    moved.interval = 1;
    return moved;
}

const char* const quantity_names[quantity_count] = {"drain_current", "gate_current", "body_current",
                                                    "gate_charge",   "drain_charge", "body_charge"};

}

Hermite1 interpolate(const Axis& axis, const std::vector<float>& values, double at)
{
    check_axis(axis, nullptr, "the");
    check_size(values.size(), points(axis), nullptr, "the array", "the axis points");
    check_coordinate(at, "the coordinate");

    Place x = locate(axis, at);
    Dual<1> result = along_row(x, values.data());
    return {result.value, result.derivative[0], x.outside};
}

Hermite2 interpolate(const Axis& slow, const Axis& fast, const std::vector<float>& values, double slow_at,
                     double fast_at)
{
    check_axis(slow, nullptr, "the slow");
    check_axis(fast, nullptr, "the fast");
    check_size(values.size(), points(slow) * points(fast), nullptr, "the array", "the two axes");
    check_coordinate(slow_at, "the slow coordinate");
    check_coordinate(fast_at, "the fast coordinate");

    Place y = locate(slow, slow_at);
    Place x = locate(fast, fast_at);
    Dual<2> result = along_plane(y, x, values.data(), fast.count);
    return {result.value, {result.derivative[1], result.derivative[0]}, x.outside || y.outside};
}

Hermite3 interpolate(const Axis& slowest, const Axis& middle, const Axis& fastest, const std::vector<float>& values,
                     double slowest_at, double middle_at, double fastest_at)
{
    check_axis(slowest, nullptr, "the slowest");
    check_axis(middle, nullptr, "the middle");
    check_axis(fastest, nullptr, "the fastest");
    check_size(values.size(), points(slowest) * points(middle) * points(fastest), nullptr, "the array",
               "the three axes");
    check_coordinate(slowest_at, "the slowest coordinate");
    check_coordinate(middle_at, "the middle coordinate");
    check_coordinate(fastest_at, "the fastest coordinate");

    Place z = locate(slowest, slowest_at);
    Place y = locate(middle, middle_at);
    Place x = locate(fastest, fastest_at);
    Dual<3> result = along_block(z, y, x, values.data(), middle.count, fastest.count);
    return {result.value,
            {result.derivative[2], result.derivative[1], result.derivative[0]},
            x.outside || y.outside || z.outside};
}

void check_table(const Table& table)
{
    const std::string* geometry = &table.geometry;
    check_axis(table.vbs, geometry, "vbs");
    check_axis(table.vgs, geometry, "vgs");
    check_axis(table.vds, geometry, "vds");
    check_axis(table.junction, geometry, "junction");

    std::size_t bias_points = points(table.vbs) * points(table.vgs) * points(table.vds);
    for (int quantity = 0; quantity < quantity_count; ++quantity) {
        check_size(table.values[quantity].size(), bias_points, geometry, quantity_names[quantity],
                   "the vbs, vgs and vds axes");
    }
    check_size(table.drain_junction_charge.size(), points(table.junction), geometry, "drain_junction_charge",
               "the junction axis points");
    check_size(table.source_junction_charge.size(), points(table.junction), geometry, "source_junction_charge",
               "the junction axis points");
}

Evaluation evaluate(const Table& table, double vgs, double vds, double vbs, bool body_tied, Quantity first,
                    Quantity end, DrainCharge drain_charge_of)
{
    check_table(table);
    check_coordinate(vgs, "vgs");
    check_coordinate(vds, "vds");
    if (body_tied)
        vbs = 0;
    check_coordinate(vbs, "vbs");

    Evaluation result;
    Place x = locate(table.vds, vds);
    Place y = locate(table.vgs, vgs);
    result.outside = x.outside || y.outside;

    int row_length = table.vds.count;
    int column_length = table.vgs.count;
    int slab = body_tied ? zero_index(table.vbs) : -1;
    bool turned = drain_charge_of == DrainCharge::of_terminal && first <= drain_charge && drain_charge < end &&
                  reaches_reverse_half(table, x);
    if (slab >= 0) {
        std::ptrdiff_t offset = static_cast<std::ptrdiff_t>(slab) * column_length * row_length;
        for (int quantity = first; quantity < end; ++quantity) {
            Dual<2> point;
            if (turned && quantity == drain_charge) {
                std::array<float, 64> nodes = turned_drain_charge(table, slab, Place{}, y, x);
                point = along_plane(moved_to_block(y), moved_to_block(x), nodes.data(), 4);
            } else {
                point = along_plane(y, x, table.values[quantity].data() + offset, row_length);
            }
            result.value[quantity] = point.value;
            result.gradient[quantity] = {point.derivative[1], point.derivative[0], 0};
        }
    } else {
        Place z = locate(table.vbs, vbs);
        result.outside = result.outside || z.outside;
        for (int quantity = first; quantity < end; ++quantity) {
            Dual<3> point;
            if (turned && quantity == drain_charge) {
                std::array<float, 64> nodes = turned_drain_charge(table, -1, z, y, x);
                point = along_block(moved_to_block(z), moved_to_block(y), moved_to_block(x), nodes.data(), 4, 4);
            } else {
                point = along_block(z, y, x, table.values[quantity].data(), column_length, row_length);
            }
            result.value[quantity] = point.value;
            result.gradient[quantity] = {point.derivative[1], point.derivative[0],
                                         body_tied ? 0 : point.derivative[2]};
        }
    }

    // junctions
    Place drain_place = locate(table.junction, vbs - vds);
    Place source_place = locate(table.junction, vbs);
    Dual<1> drain = along_row(drain_place, table.drain_junction_charge.data());
    Dual<1> source = along_row(source_place, table.source_junction_charge.data());
    result.drain_junction_charge = drain.value;
    result.drain_junction_capacitance = drain.derivative[0];
    result.source_junction_charge = source.value;
    result.source_junction_capacitance = source.derivative[0];
    result.outside = result.outside || drain_place.outside || source_place.outside;
    return result;
}

}
