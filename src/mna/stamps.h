#pragma once

#include <cstddef>
#include <vector>

namespace windowfit::mna {

// unknowns are indexed from 0; ground is -1 and its row and column are dropped
template <class Scalar>
struct Triplet {
    int row;
    int column;
    Scalar value;
};

template <class Scalar>
class MnaSystem {
public:
    explicit MnaSystem(int size) : size_(size), rhs_(static_cast<std::size_t>(size), Scalar(0)) {}

    int size() const { return size_; }

    void add(int row, int column, const Scalar& value)
    {
        if (row >= 0 && column >= 0)
            entries_.push_back({row, column, value});
    }

    void add_rhs(int row, const Scalar& value)
    {
        if (row >= 0)
            rhs_[static_cast<std::size_t>(row)] += value;
    }

    const std::vector<Triplet<Scalar>>& entries() const { return entries_; }
    const std::vector<Scalar>& rhs() const { return rhs_; }

    // summed entry, for tests and diagnostics
    Scalar at(int row, int column) const
    {
        Scalar sum(0);
        for (const auto& entry : entries_)
            if (entry.row == row && entry.column == column)
                sum += entry.value;
        return sum;
    }

private:
    int size_;
    std::vector<Triplet<Scalar>> entries_;
    std::vector<Scalar> rhs_;
};

enum class Integration { backward_euler, trapezoidal };

template <class Scalar>
void stamp_conductance(MnaSystem<Scalar>& system, int p, int q, const Scalar& g)
{
    system.add(p, p, g);
    system.add(q, q, g);
    system.add(p, q, -g);
    system.add(q, p, -g);
}

// current s flows from p through the source to q
template <class Scalar>
void stamp_current_source(MnaSystem<Scalar>& system, int p, int q, const Scalar& s)
{
    system.add_rhs(p, -s);
    system.add_rhs(q, s);
}

// e_p - e_q = s; the branch current k flows from p through the source to q
template <class Scalar>
void stamp_voltage_source(MnaSystem<Scalar>& system, int p, int q, int k, const Scalar& s)
{
    system.add(p, k, Scalar(1));
    system.add(k, p, Scalar(1));
    system.add(q, k, Scalar(-1));
    system.add(k, q, Scalar(-1));
    system.add_rhs(k, s);
}

// current g (e_c - e_d) flows from p through the element to q
template <class Scalar>
void stamp_vccs(MnaSystem<Scalar>& system, int p, int q, int c, int d, const Scalar& g)
{
    system.add(p, c, g);
    system.add(q, d, g);
    system.add(p, d, -g);
    system.add(q, c, -g);
}

// companion of C from p to q over step h, from the last accepted voltage and
// current of the capacitor (current counted from p through C to q)
template <class Scalar>
struct Companion {
    Scalar conductance;
    Scalar source;  // flows into p
};

template <class Scalar>
Companion<Scalar> capacitor_companion(Integration method, const Scalar& capacitance, const Scalar& step,
                                      const Scalar& last_voltage, const Scalar& last_current)
{
    if (method == Integration::backward_euler) {
        Scalar g = capacitance / step;
        return {g, g * last_voltage};
    }
    Scalar g = Scalar(2) * capacitance / step;
    return {g, g * last_voltage + last_current};
}

template <class Scalar>
void stamp_capacitor(MnaSystem<Scalar>& system, int p, int q, const Companion<Scalar>& companion)
{
    stamp_conductance(system, p, q, companion.conductance);
    stamp_current_source(system, q, p, companion.source);
}

template <class Scalar>
Scalar capacitor_current(const Companion<Scalar>& companion, const Scalar& voltage)
{
    return companion.conductance * voltage - companion.source;
}

}
