#include "blocks.hpp"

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

}

Comparator::Comparator(const Params& params)
    : offset(params.get("cmp_offset_mv") * 1e-3),
      hysteresis(band(params))
{
}

bool Comparator::decide(double differential, bool previous) const
{
    double threshold = offset + (previous ? -hysteresis / 2 : hysteresis / 2);
    return differential > threshold;
}

}
