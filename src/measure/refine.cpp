#include "measure/refine.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace windowfit::measure {

double centre_share(double value, double interpolated, const RefineBound& bound)
{
    return std::abs(value - interpolated) / std::max(bound.share * std::abs(value), bound.floor);
}

Refined refine(Grid start, const Evaluate& evaluate, const std::string& label, int rounds, const RefineBound& bound)
{
    for (const auto* axis : {&start.first, &start.second}) {
        if (axis->size() < 2 || !std::is_sorted(axis->begin(), axis->end()) ||
            std::adjacent_find(axis->begin(), axis->end()) != axis->end())
            throw RefineError(label + ": a grid axis needs two or more rising values");
    }

    Refined refined;
    std::map<std::pair<double, double>, GridValues> known;
    auto value_at = [&](double first, double second) {
        auto found = known.find({first, second});
        if (found != known.end())
            return found->second;
        GridValues values = evaluate(first, second);
        for (double value : values)
            if (!std::isfinite(value))
                throw RefineError(label + ": a value that is not finite at " + std::to_string(first) + ", " +
                                  std::to_string(second));
        ++refined.evaluations;
        return known[{first, second}] = values;
    };

    std::set<double> first(start.first.begin(), start.first.end());
    std::set<double> second(start.second.begin(), start.second.end());
    for (int round = 0;; ++round) {
        std::vector<double> firsts(first.begin(), first.end());
        std::vector<double> seconds(second.begin(), second.end());
        std::set<double> split_first, split_second;
        double worst = 0;
        for (size_t i = 0; i + 1 < firsts.size(); ++i) {
            for (size_t j = 0; j + 1 < seconds.size(); ++j) {
                double middle_first = 0.5 * (firsts[i] + firsts[i + 1]);
                double middle_second = 0.5 * (seconds[j] + seconds[j + 1]);
                GridValues centre = value_at(middle_first, middle_second);
                GridValues corners[4] = {value_at(firsts[i], seconds[j]), value_at(firsts[i + 1], seconds[j]),
                                         value_at(firsts[i], seconds[j + 1]), value_at(firsts[i + 1], seconds[j + 1])};
                double centre_worst = 0;
                for (size_t quantity = 0; quantity < 2; ++quantity) {
                    double interpolated = 0.25 * (corners[0][quantity] + corners[1][quantity] + corners[2][quantity] +
                                                  corners[3][quantity]);
                    centre_worst = std::max(centre_worst, centre_share(centre[quantity], interpolated, bound));
                }

                // a bend along the grid's outer edge is averaged away at the
                // centre, so the middles of the outer edges are held too
                auto edge_share = [&](const GridValues& middle, const GridValues& one, const GridValues& two) {
                    double share = 0;
                    for (size_t quantity = 0; quantity < 2; ++quantity)
                        share = std::max(share, centre_share(middle[quantity], 0.5 * (one[quantity] + two[quantity]),
                                                             bound));
                    return share;
                };
                auto along_first_at = [&](size_t row) {
                    size_t corner = row == j ? 0 : 2;
                    return edge_share(value_at(middle_first, seconds[row]), corners[corner], corners[corner + 1]);
                };
                auto along_second_at = [&](size_t column) {
                    size_t corner = column == i ? 0 : 1;
                    return edge_share(value_at(firsts[column], middle_second), corners[corner], corners[corner + 2]);
                };
                double outer_first = 0, outer_second = 0;
                if (j == 0)
                    outer_first = std::max(outer_first, along_first_at(j));
                if (j + 2 == seconds.size())
                    outer_first = std::max(outer_first, along_first_at(j + 1));
                if (i == 0)
                    outer_second = std::max(outer_second, along_second_at(i));
                if (i + 2 == firsts.size())
                    outer_second = std::max(outer_second, along_second_at(i + 1));
                worst = std::max({worst, centre_worst, outer_first, outer_second});
                if (outer_first > 1)
                    split_first.insert(middle_first);
                if (outer_second > 1)
                    split_second.insert(middle_second);

                // a centre that misses splits the axis along which the interval
                // bends more at the middles of its edges, both when both miss
                if (centre_worst <= 1)
                    continue;
                double along_first = std::max(along_first_at(j), along_first_at(j + 1));
                double along_second = std::max(along_second_at(i), along_second_at(i + 1));
                if (along_first >= along_second || along_first > 1)
                    split_first.insert(middle_first);
                if (along_second >= along_first || along_second > 1)
                    split_second.insert(middle_second);
            }
        }
        if (split_first.empty() && split_second.empty()) {
            refined.worst_share = worst;
            refined.rounds = round;
            break;
        }
        if (round == rounds)
            throw RefineError(label + ": an interval's centre or edge still misses the bound by " +
                              std::to_string(worst) + " of it after " + std::to_string(rounds) +
                              " rounds of refinement");
        first.insert(split_first.begin(), split_first.end());
        second.insert(split_second.begin(), split_second.end());
    }

    refined.grid.first.assign(first.begin(), first.end());
    refined.grid.second.assign(second.begin(), second.end());
    refined.added_first = static_cast<int>(refined.grid.first.size() - start.first.size());
    refined.added_second = static_cast<int>(refined.grid.second.size() - start.second.size());
    for (double one : refined.grid.first) {
        refined.values.emplace_back();
        for (double two : refined.grid.second)
            refined.values.back().push_back(value_at(one, two));
    }
    return refined;
}

}
