#include <cmath>
#include "blocks.hpp"
#include "check.hpp"

#include <string>

using check::fails;
using check::near;
using model::ps;

namespace {

model::Params line_params(double cell_rise, double cell_fall)
{
    model::Params params;
    for (int k = 0; k <= model::taps; ++k) {
        params.set("tap_rise_" + std::to_string(k), k * cell_rise);
        params.set("tap_fall_" + std::to_string(k), k * cell_fall);
    }
    params.set("out_rise", 32 * cell_rise + 100 * ps);
    params.set("out_fall", 32 * cell_fall + 90 * ps);
    for (int w = 0; w <= model::legs; ++w) {
        params.set("pi_rise_" + std::to_string(w), 20 * ps + w * cell_rise / 16);
        params.set("pi_fall_" + std::to_string(w), 20 * ps + w * cell_fall / 16);
    }
    params.set("cell_rise", cell_rise);
    params.set("cell_fall", cell_fall);
    return params;
}

void test_receiver_and_gate()
{
    model::Params params;
    params.set("rx_delay_rise", 20 * ps);
    params.set("rx_delay_fall", 25 * ps);
    params.set("outn_delay_rise", 27 * ps);
    params.set("outn_delay_fall", 22 * ps);
    params.set("replica_mismatch_ps", 1.5);
    model::Receiver rx(params);
    near(rx.ref_rise(1000 * ps), 1020 * ps, 1e-18, "ref rises after the rising delay");
    near(rx.ref_fall(1000 * ps), 1025 * ps, 1e-18, "ref falls after the falling delay");
    near(rx.refb_rise(1000 * ps), 1027 * ps, 1e-18, "refb rises on the pin falling edge");
    near(rx.refb_fall(1000 * ps), 1022 * ps, 1e-18, "refb falls on the pin rising edge");
    near(rx.feedback_rise(1000 * ps), 1021.5 * ps, 1e-18, "replica is the receiver plus the mismatch");

    params.set("gate_delay_rise", 28 * ps);
    params.set("gate_delay_fall", 27 * ps);
    params.set("gate_delay_inv_rise", 30 * ps);
    params.set("gate_delay_inv_fall", 26 * ps);
    model::Gate gate(params);
    near(gate.delay(false, true), 28 * ps, 1e-18, "gate rising");
    near(gate.delay(false, false), 27 * ps, 1e-18, "gate falling");
    near(gate.delay(true, true), 30 * ps, 1e-18, "inverted gate rising");
    near(gate.delay(true, false), 26 * ps, 1e-18, "inverted gate falling");
}

void test_line()
{
    model::Line line(line_params(12 * ps, 10 * ps));

    // position counts sixteenths of a cell from t0, whichever selector is lower
    for (int position : {0, 20, 36, 528, 1023, 1024}) {
        model::Code code = model::Code::from_position(position);
        check::that(code.position() == position, "position round trip " + std::to_string(position));
    }
    model::Code odd_low = model::Code::from_position(20);
    check::that(odd_low.even_tap == 2 && odd_low.odd_tap == 1 && odd_low.odd_weight == 12, "odd tap low");
    fails([] { model::Code::from_position(1025); }, "position past the line");

    near(line.delay(model::Code::from_position(0), true), 100 * ps, 1e-18, "base at t0");
    near(line.delay(model::Code::from_position(16), true), 112 * ps, 1e-18, "one cell");
    near(line.delay(model::Code::from_position(20), true), 112 * ps + 4 * 12 * ps / 16, 1e-18, "odd tap low");
    near(line.delay(model::Code::from_position(36), true), 124 * ps + 4 * 12 * ps / 16, 1e-18, "even tap low");
    near(line.delay(model::Code::from_position(1024), true), 100 * ps + 64 * 12 * ps, 1e-18, "last tap");
    near(line.delay(model::Code::from_position(20), false), 90 * ps + 10 * ps + 4 * 10 * ps / 16, 1e-18,
         "falling uses its own table");
    near(line.tap(model::Code::from_position(20), true), 12 * ps, 1e-18, "edge reaches the lower tap first");

    model::Params missing;
    for (int k = 0; k <= model::taps; ++k)
        if (k != 40)
            missing.set("tap_fall_" + std::to_string(k), k * 10 * ps);
    fails([&] { model::Line{missing}; }, "line without tap_fall_40");

    model::Params reversed = line_params(12 * ps, 10 * ps);
    reversed.set("cell_rise", -12 * ps);
    fails([&] { model::Line{reversed}; }, "interpolator inputs reversed");
}

void test_duty_blocks()
{
    model::Params params;
    params.set("adj_analog_half_ps", 60);
    params.set("adj_dac_up_ps", 96);
    params.set("adj_dac_down_ps", -62);
    params.set("adj_mid_error_ps", 2);
    params.set("obuf_width_shift_ps", -0.5);
    model::Adjuster adjuster(params);
    near(adjuster.width_change(0, 32), 1.5 * ps, 1e-18, "mid code and zero differential");
    near(adjuster.width_change(0.05, 32), 1.5 * ps - 20 * ps, 1e-18, "positive differential narrows");
    near(adjuster.width_change(0, 8), 1.5 * ps + 72 * ps, 1e-18, "lower code widens by its own side");
    near(adjuster.width_change(0, 63), 1.5 * ps - 62 * ps, 1e-18, "top code narrows by the other side");
    near(adjuster.width_change(0, 47), 1.5 * ps - 30 * ps, 1e-18, "half way up the narrowing side");
    near(adjuster.width_change(0.4, 32), 1.5 * ps - 60 * ps, 1e-18, "analog range held at the swept 0.15 V");
    near(adjuster.largest_narrowing(), 2 * ps + 0.5 * ps + 60 * ps + 96 * ps, 1e-18, "largest falling-edge pull");

    params.set("pump_gain_mv_per_pct", 2.5);
    params.set("pump_offset_pct", 0.5);
    params.set("pump_cm_mv", 300);
    model::Pump pump(params);
    near(pump.step(52.5, 1.6e9), 5e-3, 1e-12, "pump step above the offset");
    near(pump.step(49.5, 1.6e9), -2.5e-3, 1e-12, "pump step below the offset");
    near(pump.step(52.5, 0.8e9), 10e-3, 1e-12, "half the clock integrates twice as long");
    near(pump.clamp(1.0), 0.6, 1e-12, "differential held at twice the common mode");

    params.set("cmp_offset_mv", 4);
    params.set("cmp_resolution_mv", 2);
    params.set("cmp_polarity", 1);
    model::Comparator comparator(params);
    check::that(!comparator.decide(4.5e-3, false), "below offset plus half the resolution");
    check::that(comparator.decide(5.5e-3, false), "above offset plus half the resolution");
    check::that(comparator.decide(3.5e-3, true), "high holds down to offset less half the resolution");
    check::that(!comparator.decide(2.5e-3, true), "and falls below it");

    // reversed inputs: high below the threshold, with the same band
    model::Params swapped;
    swapped.set("cmp_offset_mv", 4);
    swapped.set("cmp_resolution_mv", 2);
    swapped.set("cmp_polarity", -1);
    model::Comparator reversed(swapped);
    check::that(reversed.decide(2.5e-3, false), "reversed, high below offset less half the resolution");
    check::that(!reversed.decide(3.5e-3, false), "reversed, low within the band from low");
    check::that(reversed.decide(4.5e-3, true), "reversed, high holds up to offset plus half the resolution");
    check::that(!reversed.decide(5.5e-3, true), "reversed, and falls above it");
    check::that(reversed.decide(-20e-3, false) && !comparator.decide(-20e-3, true), "the two signs disagree far out");

    model::Params ramp_bench;
    ramp_bench.set("cmp_offset_mv", 4);
    ramp_bench.set("cmp_hysteresis_mv", 2);
    ramp_bench.set("cmp_polarity", 1);
    model::Comparator from_ramp(ramp_bench);
    check::that(!from_ramp.decide(4.5e-3, false) && from_ramp.decide(5.5e-3, false),
                "hysteresis of the ramp bench read as the band");
    model::Params no_band;
    no_band.set("cmp_offset_mv", 4);
    no_band.set("cmp_polarity", 1);
    fails([&] { model::Comparator{no_band}; }, "comparator without resolution or hysteresis");

    model::Params no_sign;
    no_sign.set("cmp_offset_mv", 4);
    no_sign.set("cmp_resolution_mv", 2);
    fails([&] { model::Comparator{no_sign}; }, "comparator without polarity");
    for (double value : {0.0, 2.0, 0.5, -0.99}) {
        model::Params odd = no_sign;
        odd.set("cmp_polarity", value);
        fails([&] { model::Comparator{odd}; }, "polarity " + std::to_string(value));
    }

    // the stored zero between auto-zeros: one time constant takes it 63% of the way to the input held,
    // from either side, and without a hold figure it stays
    near(comparator.held_zero(2e-3, 10e-3, 1e-3), 2e-3, 1e-15, "no hold figure, the zero stays");
    model::Params held = params;
    held.set("cmp_hold_tau_us", 1000);
    model::Comparator leaky(held);
    near(leaky.held_zero(0, 10e-3, 1e-3), 10e-3 * (1 - std::exp(-1.0)), 1e-9, "one time constant toward +10 mV");
    near(leaky.held_zero(0, -10e-3, 2e-3), -10e-3 * (1 - std::exp(-2.0)), 1e-9, "two toward -10 mV");
    near(leaky.held_zero(4e-3, 4e-3, 5e-3), 4e-3, 1e-12, "at the input it stays");
    near(leaky.held_zero(0, 10e-3, 30e-9), 10e-3 * 30e-6, 1e-9, "one update moves it by 3e-5 of the input");
    model::Params negative = params;
    negative.set("cmp_hold_tau_us", -1);
    fails([&] { model::Comparator{negative}; }, "negative hold time constant");
}

void test_timing_blocks()
{
    model::Params params;
    params.set("pd_offset_ps", 1.0);
    params.set("pd_flip_rising_ps", 1.2);
    params.set("pd_flip_falling_ps", 0.8);
    params.set("pd_load_edges_before_lclk", 3);
    model::Detector detector(params);
    near(detector.sample_time(100 * ps), 99 * ps, 1e-18, "detector samples ref at fb less its offset");
    near(detector.window, 0.6 * ps, 1e-18, "window is the flip spread and one sweep step");
    check::that(detector.load_count() == 5, "load at the edge that ends count 4");

    std::mt19937_64 draw(3);
    check::that(detector.late(true, 1 * ps, draw), "ref high outside the window is late");
    check::that(!detector.late(false, 1 * ps, draw), "ref low outside the window is early");
    int late = 0;
    for (int i = 0; i < 200; ++i)
        late += detector.late(false, 0.1 * ps, draw);
    check::that(late > 60 && late < 140, "inside the window either way", std::to_string(late) + " of 200 late");

    params.set("lclk_delay_ps", 71.7);
    params.set("lclk_delay_ps", 99.0);
    model::Divider divider(params);
    near(divider.lclk_delay, 99 * ps, 1e-18, "the later lclk delay is kept");
    int count = 7;
    int rises = 0, falls = 0, edges = 0;
    for (int edge = 1; edge <= 16; ++edge) {
        count = divider.next(count);
        if (divider.lclk_rises(count)) {
            ++rises;
            edges = edge;
        }
        falls += divider.lclk_falls(count);
    }
    check::that(rises == 2 && falls == 2 && edges == 9, "lclk once every eight reference edges");

    model::Synchroniser synchroniser;
    synchroniser.window = 20 * ps;
    check::that(synchroniser.sees_new(0, 11 * ps, draw), "data well before the clock is seen");
    check::that(!synchroniser.sees_new(11 * ps, 0, draw), "data well after the clock is not");
    int seen = 0;
    for (int i = 0; i < 200; ++i)
        seen += synchroniser.sees_new(0, 5 * ps, draw);
    check::that(seen > 60 && seen < 140, "inside the window either way", std::to_string(seen) + " of 200 seen");
}

}

void test_blocks()
{
    test_receiver_and_gate();
    test_line();
    test_duty_blocks();
    test_timing_blocks();
}
