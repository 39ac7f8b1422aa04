#include "blocks.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// dcc_adj.sp sweeps the pump differential over +-0.15 V at code 32
constexpr double swept = 0.15;
constexpr int mid_code = 32;

}

Adjuster::Adjuster(const Params& params)
    : analog_gain(params.get("adj_analog_half_ps") * ps / swept),
      analog_limit(swept),
      dac_up(params.get("adj_dac_up_ps") * ps),
      dac_down(params.get("adj_dac_down_ps") * ps),
      mid_error(params.get("adj_mid_error_ps") * ps),
      buffer_shift(params.get("obuf_width_shift_ps") * ps)
{
}

// the falling ramp starts from a level that the dac's resistor cells and the transconductor set as a
// divider of vdd, so the width is linear in the code; each side of code 32 keeps its own slope, because
// the draw of the ramp's precharge on the level makes the upper side a few ps longer.
// a positive differential narrows the pulse
double Adjuster::width_change(double pump_differential, int dac) const
{
    double held = std::clamp(pump_differential, -analog_limit, analog_limit);
    double by_dac = dac <= mid_code ? dac_up * (mid_code - dac) / mid_code
                                    : dac_down * (dac - mid_code) / (63 - mid_code);
    return mid_error + buffer_shift - analog_gain * held + by_dac;
}

double Adjuster::largest_narrowing() const
{
    return std::fabs(mid_error) + std::fabs(buffer_shift) + std::fabs(analog_gain) * analog_limit +
           std::max(std::fabs(dac_up), std::fabs(dac_down));
}

}
