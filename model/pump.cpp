#include "blocks.hpp"

#include <algorithm>

namespace model {

// dcc_pump.sp prints mV a cycle at its default 1.6 GHz clock
Pump::Pump(const Params& params)
    : gain(params.get("pump_gain_mv_per_pct") * 1e-3),
      offset(params.get("pump_offset_pct")),
      limit(2 * params.get("pump_cm_mv") * 1e-3)
{
}

// a longer period integrates the same current for longer
double Pump::step(double duty_percent, double clock) const
{
    return gain * (duty_percent - 50 - offset) * bench_clock / clock;
}

// each output rails at ground, so the differential stays within twice the common mode
double Pump::clamp(double differential) const
{
    return std::clamp(differential, -limit, limit);
}

}
