#include "blocks.hpp"

#include <cmath>

namespace model {

bool Synchroniser::sees_new(double data_change, double clock_edge, std::mt19937_64& draw) const
{
    if (std::fabs(clock_edge - data_change) < window / 2)
        return (draw() & 1) != 0;
    return data_change < clock_edge;
}

}
