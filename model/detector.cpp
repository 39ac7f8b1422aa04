#include "blocks.hpp"

#include <cmath>

namespace model {

namespace {

// pd.sp moves fb by 0.2 ps a cycle, so each flip point is known to one step
constexpr double sweep_step = 0.2 * ps;

}

Detector::Detector(const Params& params)
    : offset(params.get("pd_offset_ps") * ps),
      window(std::fabs(params.get("pd_flip_rising_ps") - params.get("pd_flip_falling_ps")) * ps + sweep_step),
      load_edges_before_lclk(int(std::lround(params.get("pd_load_edges_before_lclk"))))
{
    if (load_edges_before_lclk < 1 || load_edges_before_lclk > 7)
        throw Error("pd_load_edges_before_lclk must be 1 to 7");
}

bool Detector::late(bool ref_high, double edge_distance, std::mt19937_64& draw) const
{
    if (edge_distance < window / 2)
        return (draw() & 1) != 0;
    return ref_high;
}

}
