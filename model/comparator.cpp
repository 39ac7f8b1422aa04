#include "blocks.hpp"

#include <cmath>

namespace model {

namespace {

// the auto-zeroed comparator keeps nothing between strobes. Its bench finds the threshold by a search and
// prints the last step as the resolution, and the previous decision is held within that band. Figure sets
// from the earlier ramp bench give a hysteresis instead
double band(const Params& params)
{
    if (params.has("cmp_resolution_mv"))
        return params.get("cmp_resolution_mv") * 1e-3;
    if (params.has("cmp_hysteresis_mv"))
        return params.get("cmp_hysteresis_mv") * 1e-3;
    throw Error("parameter cmp_resolution_mv (or cmp_hysteresis_mv) missing from the block figures");
}

int sign(const Params& params)
{
    double value = params.get("cmp_polarity");
    if (value != 1 && value != -1)
        throw Error("cmp_polarity is " + std::to_string(value) + ", expected +1 or -1");
    return static_cast<int>(value);
}

}

Comparator::Comparator(const Params& params)
    : offset(params.get("cmp_offset_mv") * 1e-3),
      hysteresis(band(params)),
      polarity(sign(params)),
      hold_tau(params.has("cmp_hold_tau_us") ? params.get("cmp_hold_tau_us") * 1e-6 : 0)
{
    if (hold_tau < 0)
        throw Error("cmp_hold_tau_us is negative");
}

// the zero stored at the last auto-zero, at zero input, moves toward the input held on the preamplifier
// with the hold time constant: zero' = differential + (zero - differential) exp(-elapsed / tau)
double Comparator::held_zero(double zero, double differential, double elapsed) const
{
    if (hold_tau <= 0)
        return zero;
    return differential + (zero - differential) * std::exp(-elapsed / hold_tau);
}

// a reversed comparator goes high below its threshold and holds high up to half the band above it
bool Comparator::decide(double differential, bool previous) const
{
    double distance = polarity * (differential - offset);
    return distance > (previous ? -hysteresis / 2 : hysteresis / 2);
}

}
