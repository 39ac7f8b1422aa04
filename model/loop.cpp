#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

}

Blocks Blocks::phase(const Params& params)
{
    Blocks blocks;
    blocks.receiver = Receiver(params);
    blocks.gate = Gate(params);
    blocks.line = Line(params);
    blocks.detector = Detector(params);
    blocks.divider = Divider(params);
    blocks.ideal_duty = true;
    return blocks;
}

Blocks Blocks::duty(const Params& params)
{
    Blocks blocks;
    blocks.adjuster = Adjuster(params);
    blocks.pump = Pump(params);
    blocks.comparator = Comparator(params);
    if (!params.has("cmp_hold_tau_us"))
        throw Error("parameter cmp_hold_tau_us missing from the block figures");
    blocks.ideal_phase = true;
    return blocks;
}

double wrap(double value, double period)
{
    double wrapped = std::fmod(value + period / 2, period);
    if (wrapped < 0)
        wrapped += period;
    return wrapped - period / 2;
}

// delay after the interpolator (adjuster and output buffer) that puts fb at the case's phase. it is
// kept longer than the adjuster can pull a falling edge in, so that no edge lands before its cause
double fixed_delay(const Blocks& blocks, const Case& run)
{
    double least = blocks.adjuster.largest_narrowing();
    if (blocks.ideal_phase)
        return least;

    double period = 1 / run.clock;
    const Receiver& rx = blocks.receiver;
    double launch = run.start_inv
                        ? run.duty * period + rx.complement_rise + blocks.gate.inverted_rise + run.inverted_skew
                        : rx.true_rise + blocks.gate.rise;
    double feedback = launch + blocks.line.delay(run.start_code, true) + rx.true_rise + rx.replica_mismatch;
    double fixed = std::fmod(run.phase - (feedback - rx.true_rise), period);
    if (fixed < 0)
        fixed += period;
    while (fixed < least)
        fixed += period;
    return fixed;
}

Simulation::Simulation(const Blocks& blocks, const Case& run)
    : blocks(blocks), setup(run), draw(run.seed)
{
    if (run.duty <= 0 || run.duty >= 1 || run.clock <= 0)
        throw Error("case: duty must lie between 0 and 1 and the clock must be positive");
    fixed = fixed_delay(blocks, run);

    if (run.preset) {
        logic.preset(*run.preset);
        count = 7;
    } else {
        logic.reset();
    }
    outputs = logic.outputs();
    schedule(0, Kind::pin);
}

void Simulation::schedule(double time, Kind kind, bool rising, double start)
{
    events.push(Event{time, order++, kind, rising, start});
}

double Simulation::next_reg_edge() const
{
    return setup.reg_phase + reg_edges * setup.reg_period / 2;
}

void Simulation::run_until(double limit)
{
    while (true) {
        double queued = events.empty() ? never : events.top().time;
        double clocked = logic_edges.empty() ? never : logic_edges.front().time;
        double registered = next_reg_edge();
        if (std::min({queued, clocked, registered}) > limit)
            break;

        if (queued <= clocked && queued <= registered) {
            Event event = events.top();
            events.pop();
            time_now = event.time;
            process(event);
            continue;
        }

        // an lclk edge close to a register clock edge resolves either way
        bool reg_rising = reg_edges % 2 == 0;
        if (!logic_edges.empty() && logic_edges.front().rising && reg_rising &&
            std::fabs(clocked - registered) < blocks.synchroniser.window / 2) {
            LogicEdge edge = logic_edges.front();
            logic_edges.pop_front();
            if (blocks.synchroniser.sees_new(clocked, registered, draw)) {
                logic_edge(edge);
                reg_edge(registered);
            } else {
                reg_edge(registered);
                logic_edge(edge);
            }
            continue;
        }

        if (clocked <= registered) {
            LogicEdge edge = logic_edges.front();
            logic_edges.pop_front();
            logic_edge(edge);
        } else {
            reg_edge(registered);
        }
    }
    time_now = std::max(time_now, limit);
}

void Simulation::process(const Event& event)
{
    const double t = event.time;
    const double T = period();

    switch (event.kind) {
    case Kind::pin:
        if (stopped)
            break;
        schedule(blocks.receiver.ref_rise(t), Kind::ref_rise);
        schedule(blocks.receiver.ref_fall(t + setup.duty * T), Kind::ref_fall);
        schedule(blocks.receiver.refb_rise(t + setup.duty * T), Kind::refb_rise);
        schedule(blocks.receiver.refb_fall(t), Kind::refb_fall);
        ++pins_sent;
        schedule(t + T, Kind::pin);
        break;

    case Kind::ref_rise: {
        ref = true;
        ref_rise_time = t;
        gate_changed(t, false);

        count = blocks.divider.next(count);
        if (count == blocks.detector.load_count())
            pd_late = blocks.ideal_phase ? outputs.code.position() > blocks.ideal_lock_position : retimed;
        double edge = t + blocks.divider.lclk_delay + setup.logic_delay;
        if (blocks.divider.lclk_rises(count))
            logic_edges.push_back(LogicEdge{edge, true});
        if (blocks.divider.lclk_falls(count))
            logic_edges.push_back(LogicEdge{edge, false});
        break;
    }

    case Kind::ref_fall:
        ref = false;
        retimed = sampled;
        gate_changed(t, false);
        break;

    case Kind::refb_rise:
    case Kind::refb_fall:
        refb = event.kind == Kind::refb_rise;
        gate_changed(t, false);
        break;

    // the selectors pass the edge with the code in force when it reaches the tap
    case Kind::line_in:
        schedule(t + blocks.line.tap(outputs.code, event.rising), Kind::selector, event.rising, t);
        break;

    case Kind::selector: {
        double out = event.start + blocks.line.delay(outputs.code, event.rising) + fixed;
        if (event.rising) {
            out = std::max(out, t);
            schedule(blocks.receiver.feedback_rise(out), Kind::feedback);
            if (!output_gated())
                schedule(out, Kind::output_rise);
        } else {
            out = std::max(out + blocks.adjuster.width_change(differential, outputs.dac), t);
            if (!output_gated())
                schedule(out, Kind::output_fall);
        }
        break;
    }

    case Kind::output_rise: {
        output_rise_time = t;
        if (stopped)
            break;
        std::size_t bin = updates.size();
        if (phase_sum.size() <= bin) {
            phase_sum.resize(bin + 1, 0);
            phase_count.resize(bin + 1, 0);
        }
        phase_sum[bin] += wrap(t, T);
        phase_count[bin] += 1;
        break;
    }

    case Kind::output_fall: {
        if (output_rise_time < 0)
            break;
        double duty_percent = (t - output_rise_time) / T * 100;
        ++output_pulses;
        if (std::fabs(duty_percent - 50) > 2)
            last_bad_duty = t;
        if (outputs.pump_eq)
            differential = 0;
        else
            differential = blocks.pump.clamp(differential + blocks.pump.step(duty_percent, setup.clock));
        pump_peak = std::max(pump_peak, std::fabs(differential));
        pump_sum += differential;
        ++pump_count;
        break;
    }

    case Kind::feedback: {
        if (blocks.ideal_phase)
            break;
        bool high = false;
        double distance = 0;
        ref_state(blocks.detector.sample_time(t), high, distance);
        sampled = blocks.detector.late(high, distance, draw);
        break;
    }
    }
}

// ref level at a sampling instant, and its distance to the nearest ref edge
void Simulation::ref_state(double sample, bool& high, double& distance) const
{
    const double T = period();
    long cycle = long(std::floor(sample / T));
    double latest = -never;
    high = false;
    distance = never;
    for (long k = cycle - 1; k <= cycle + 1; ++k) {
        if (k < 0 || k >= pins_sent)
            continue;
        double rise = blocks.receiver.ref_rise(k * T);
        double fall = blocks.receiver.ref_fall(k * T + setup.duty * T);
        for (double edge : {rise, fall}) {
            distance = std::min(distance, std::fabs(sample - edge));
            if (edge <= sample && edge > latest) {
                latest = edge;
                high = edge == rise;
            }
        }
    }
}

void Simulation::gate_changed(double time, bool by_control)
{
    bool selected = outputs.gate_en && (outputs.inv ? refb : ref);
    if (selected == line_level)
        return;
    line_level = selected;
    double delay = by_control ? blocks.gate.delay(false, selected) : blocks.gate.delay(outputs.inv, selected);
    if (!by_control && outputs.inv)
        delay += setup.inverted_skew;
    schedule(time + delay, Kind::line_in, selected);
}

void Simulation::logic_edge(const LogicEdge& edge)
{
    time_now = std::max(time_now, edge.time);
    logic.lclk(edge.rising, pd_late, cmp_high);
    Outputs next = logic.outputs();
    if (edge.rising)
        updates.push_back(Update{edge.time, next.code.position(), next.inv, next.dac, pd_late, next.lock});
    apply(next, edge.time);
}

void Simulation::apply(const Outputs& next, double time)
{
    bool control = next.inv != outputs.inv || next.gate_en != outputs.gate_en;
    bool strobe = next.cmp_clk && !outputs.cmp_clk;
    outputs = next;

    if (control)
        gate_changed(time, true);
    if (outputs.pump_eq)
        differential = 0;
    if (outputs.cmp_az) {
        cmp_zero = 0;
        cmp_zero_time = time;
    }
    if (strobe && !outputs.cmp_az) {
        cmp_zero = blocks.comparator.held_zero(cmp_zero, differential, time - cmp_zero_time);
        cmp_zero_time = time;
        zero_peak = std::max(zero_peak, std::fabs(cmp_zero));
        cmp_high = blocks.ideal_duty ? outputs.dac < blocks.ideal_dac
                                     : blocks.comparator.decide(differential - cmp_zero, cmp_high);
    }
}

void Simulation::reg_edge(double time)
{
    time_now = std::max(time_now, time);
    bool rising = reg_edges % 2 == 0;
    ++reg_edges;
    logic.reg_clk(rising);
    bool lock = logic.outputs().lock;
    if (lock != outputs.lock) {
        lock_changes.emplace_back(time, lock);
        outputs.lock = lock;
    }
}

}
