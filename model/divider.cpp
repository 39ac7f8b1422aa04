#include "blocks.hpp"

namespace model {

// div8.sp prints the delay at 1.0 and 1.8 GHz, and the later one is kept
Divider::Divider(const Params& params) : lclk_delay(params.largest("lclk_delay_ps") * ps) {}

}
