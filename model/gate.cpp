#include "blocks.hpp"

namespace model {

Gate::Gate(const Params& params)
    : rise(params.get("gate_delay_rise")),
      fall(params.get("gate_delay_fall")),
      inverted_rise(params.get("gate_delay_inv_rise")),
      inverted_fall(params.get("gate_delay_inv_fall"))
{
}

double Gate::delay(bool inverted, bool rising) const
{
    if (inverted)
        return rising ? inverted_rise : inverted_fall;
    return rising ? rise : fall;
}

}
