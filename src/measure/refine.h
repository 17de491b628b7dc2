#pragma once

#include <array>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::measure {

// the value at the centre of every two-axis interval of a table must lie
// within a share of itself or a floor of the table's bilinear
// interpolation, so that the solver may take the rest of the 5% or 2 ps
struct RefineBound {
    double share = 0.0125;
    double floor = 0.5e-12;
};

struct Grid {
    std::vector<double> first;
    std::vector<double> second;
};

// two quantities at one point, as a delay and a transition
using GridValues = std::array<double, 2>;
using Evaluate = std::function<GridValues(double first, double second)>;

struct Refined {
    Grid grid;
    std::vector<std::vector<GridValues>> values;  // [first][second]
    int added_first = 0;
    int added_second = 0;
    int rounds = 0;
    double worst_share = 0;  // of the bound, over every centre and outer edge middle of the final grid
    int evaluations = 0;
};

class RefineError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// share of the bound by which value misses the interpolated one
double centre_share(double value, double interpolated, const RefineBound& bound);

// every grid point evaluated; the centre of every interval and the middle
// of every span on the grid's outer edges are held to the bound against the
// interpolation of their corners; an outer edge that misses halves its span,
// and a centre that misses halves the span of the axis along which the
// interval bends more at the middles of its edges, both when both edges
// miss; at most rounds times, and a grid that still misses then is an error
// naming label
Refined refine(Grid start, const Evaluate& evaluate, const std::string& label, int rounds = 4,
               const RefineBound& bound = {});

}
