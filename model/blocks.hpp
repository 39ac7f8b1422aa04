#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <random>
#include <vector>

namespace model {

constexpr double ps = 1e-12;
constexpr int taps = 64;
constexpr int legs = 16;

// receiver: both outputs from the pin edges, and the replica path back to the detector
struct Receiver {
    double true_rise = 0, true_fall = 0;          // ref after a rising or falling pin edge
    double complement_rise = 0, complement_fall = 0;
    double replica_mismatch = 0;

    explicit Receiver(const Params& params);
    Receiver() = default;

    double ref_rise(double pin_rise) const { return pin_rise + true_rise; }
    double ref_fall(double pin_fall) const { return pin_fall + true_fall; }
    double refb_rise(double pin_fall) const { return pin_fall + complement_rise; }
    double refb_fall(double pin_rise) const { return pin_rise + complement_fall; }
    double feedback_rise(double output_rise) const { return output_rise + true_rise + replica_mismatch; }
};

// inversion select at the line input
struct Gate {
    double rise = 0, fall = 0;
    double inverted_rise = 0, inverted_fall = 0;

    explicit Gate(const Params& params);
    Gate() = default;

    double delay(bool inverted, bool rising) const;
};

// selectors and interpolator, as the logic drives them
struct Code {
    int even_tap = 0;
    int odd_tap = 1;
    int odd_weight = 0;

    int position() const;
    static Code from_position(int position);
};

struct Line {
    std::array<double, taps + 1> tap_rise{}, tap_fall{};
    std::array<double, legs + 1> share_rise{}, share_fall{};
    double base_rise = 0, base_fall = 0;

    explicit Line(const Params& params);
    Line() = default;

    double tap(const Code& code, bool rising) const;
    double delay(const Code& code, bool rising) const;
};

// duty adjuster with its dac: pulse width change at the adjuster output
struct Adjuster {
    double analog_gain = 0;     // s of width per V of pump differential
    double analog_limit = 0;    // V, the range the bench swept
    double dac_up = 0;          // s of width from code 32 to code 0
    double dac_down = 0;        // s of width from code 32 to code 63
    double mid_error = 0;       // s, width added at code 32 and zero differential
    double buffer_shift = 0;    // s, width added by the output buffer

    explicit Adjuster(const Params& params);
    Adjuster() = default;

    double width_change(double pump_differential, int dac) const;
    double largest_narrowing() const;
};

// differential pump that integrates the output duty error
struct Pump {
    double gain = 0;            // V a cycle per percent of duty at the bench clock
    double offset = 0;          // percent of duty
    double limit = 0;           // V, largest differential
    double bench_clock = 1.6e9;

    explicit Pump(const Params& params);
    Pump() = default;

    double step(double duty_percent, double clock) const;
    double clamp(double differential) const;
};

struct Comparator {
    double offset = 0;          // V
    double hysteresis = 0;      // V
    int polarity = 1;           // +1 when cmp_high means vp above vn
    double hold_tau = 0;        // s, time constant of the stored zero between auto-zeros, 0 where not given

    explicit Comparator(const Params& params);
    Comparator() = default;

    bool decide(double differential, bool previous) const;
    double held_zero(double zero, double differential, double elapsed) const;
};

// sense-amplifier flop on fb, retimed on the ref falling edge and loaded before the lclk edge
struct Detector {
    double offset = 0;          // fb minus ref where the decision flips
    double window = 0;          // width of the metastable window around it
    int load_edges_before_lclk = 3;

    explicit Detector(const Params& params);
    Detector() = default;

    double sample_time(double feedback_rise) const { return feedback_rise - offset; }
    bool late(bool ref_high, double edge_distance, std::mt19937_64& draw) const;
    int load_count() const { return 8 - load_edges_before_lclk; }
};

struct Divider {
    double lclk_delay = 0;

    explicit Divider(const Params& params);
    Divider() = default;

    int next(int count) const { return (count + 1) % 8; }
    bool lclk_rises(int count) const { return count == 0; }
    bool lclk_falls(int count) const { return count == 4; }
};

// a flop that samples a signal changing near its clock edge
struct Synchroniser {
    double window = 50 * ps;

    bool sees_new(double data_change, double clock_edge, std::mt19937_64& draw) const;
};

}
