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
    double worst_share = 0;  // of the bound, over every centre of the final grid
    int evaluations = 0;
};

class RefineError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// share of the bound by which value misses the interpolated one
double centre_share(double value, double interpolated, const RefineBound& bound);

// every grid point evaluated; while an interval's centre misses the bound,
// the midpoint of its span joins the grid on the axis along which the
// interval bends more (judged at the middles of its edges), on both when
// both edges miss, at most rounds times; a grid that still misses then is
// an error naming label
Refined refine(Grid start, const Evaluate& evaluate, const std::string& label, int rounds = 4,
               const RefineBound& bound = {});

}
