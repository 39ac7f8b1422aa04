#include "blocks.hpp"

namespace model {

// rx.sp prints its delays in s, replica.sp the mismatch in ps
Receiver::Receiver(const Params& params)
    : true_rise(params.get("rx_delay_rise")),
      true_fall(params.get("rx_delay_fall")),
      complement_rise(params.get("outn_delay_rise")),
      complement_fall(params.get("outn_delay_fall")),
      replica_mismatch(params.get("replica_mismatch_ps") * ps)
{
}

}
