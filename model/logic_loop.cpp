#include "logic_loop.hpp"

#include "Vdll_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace logicbench {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr int start_position = 96;
constexpr std::size_t pins_kept = 4;

}

model::Blocks closed_blocks(const model::Params& params)
{
    model::Blocks blocks;
    blocks.receiver = model::Receiver(params);
    blocks.gate = model::Gate(params);
    blocks.line = model::Line(params);
    blocks.adjuster = model::Adjuster(params);
    blocks.pump = model::Pump(params);
    blocks.comparator = model::Comparator(params);
    blocks.detector = model::Detector(params);
    blocks.divider = model::Divider(params);
    return blocks;
}

ClosedLoop::ClosedLoop(const model::Blocks& blocks, const Setup& setup)
    : blocks(blocks), setup(setup), context(std::make_unique<VerilatedContext>()),
      top(std::make_unique<Vdll_ctrl>(context.get())), draw(setup.seed)
{
    if (setup.duty <= 0 || setup.duty >= 1 || setup.clock <= 0 || setup.reg_period <= 0)
        throw model::Error("closed loop: duty must lie between 0 and 1 and both clocks must be positive");
    if (blocks.ideal_phase || blocks.ideal_duty)
        throw model::Error("closed loop: both loops must be closed on block figures");

    model::Case run;
    run.clock = setup.clock;
    run.duty = setup.duty;
    run.phase = setup.phase;
    run.start_code = model::Code::from_position(start_position);
    run.inverted_skew = setup.inverted_skew;
    fixed = model::fixed_delay(blocks, run);

    // whole periods keep the phase, and leave room for a path that drifts faster
    while (fixed < blocks.adjuster.largest_narrowing() + setup.fixed_reserve)
        fixed += period();

    model::Code end = model::Code::from_position(model::taps * model::legs);
    span = std::max(blocks.line.delay(end, true), blocks.line.delay(end, false));
    count = ((setup.divider_start % 8) + 8) % 8;

    // the clocks run while rst_n is low, which applies every asynchronous reset branch
    top->rst_n = 0;
    top->lclk = 0;
    top->reg_clk = 0;
    top->pd_late = 0;
    top->cmp_high = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->reg_we = 0;
    top->stby = 0;
    top->eval();
    selection = Selection{top->sel_even, top->sel_odd, top->therm};

    release_time = (setup.reset_cycles + 0.25) * period();
    schedule(0, Kind::pin, false, 0, generation);
    schedule(release_time, Kind::release);
}

ClosedLoop::~ClosedLoop()
{
    top->final();
}

void ClosedLoop::schedule(double time, Kind kind, bool rising, double start, long tag)
{
    events.push(Event{time, order++, kind, rising, start, tag});
}

bool ClosedLoop::gate_stby() const
{
    return top->gate_stby;
}

bool ClosedLoop::output_gated() const
{
    return top->gate_stby && top->frozen;
}

void ClosedLoop::start_reference()
{
    stopped = false;
    ++generation;

    // a TSPC divider left without a clock loses its count
    count = int(draw() % 8);
    schedule(time_now, Kind::pin, false, 0, generation);
}

void ClosedLoop::set_stby(bool level)
{
    top->stby = level;
    top->eval();
    refresh(time_now, false);
}

void ClosedLoop::ramp_fixed_delay(double seconds_per_second)
{
    drift_base = drift_at(time_now);
    drift_start = time_now;
    drift_rate = seconds_per_second;
}

void ClosedLoop::run_until(double limit)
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
            time_now = std::max(time_now, event.time);
            process(event);
            continue;
        }

        // an lclk edge close to a register clock edge is seen by it or not, by a seeded draw
        bool reg_rising = reg_edges % 2 == 0;
        if (!logic_edges.empty() && logic_edges.front().rising && reg_rising &&
            std::fabs(clocked - registered) < blocks.synchroniser.window / 2) {
            LogicEdge edge = logic_edges.front();
            logic_edges.pop_front();
            ++drawn_orders;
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

void ClosedLoop::process(const Event& event)
{
    const double t = event.time;
    const double T = period();
    const model::Receiver& rx = blocks.receiver;

    switch (event.kind) {
    case Kind::pin:
        if (stopped || event.tag != generation)
            break;
        schedule(rx.ref_rise(t), Kind::ref_rise);
        schedule(rx.ref_fall(t + setup.duty * T), Kind::ref_fall);
        schedule(rx.refb_rise(t + setup.duty * T), Kind::refb_rise);
        schedule(rx.refb_fall(t), Kind::refb_fall);
        pin_rises.push_back(t);
        if (pin_rises.size() > pins_kept)
            pin_rises.pop_front();
        schedule(t + T, Kind::pin, false, 0, event.tag);
        break;

    case Kind::release:
        top->rst_n = 1;
        top->eval();
        refresh(t, false);
        break;

    case Kind::ref_rise: {
        ref = true;
        gate_changed(t, false);
        count = blocks.divider.next(count);
        if (count == blocks.detector.load_count())
            pd_late = retimed;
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

    case Kind::line_in:
        schedule(t + blocks.line.tap(code, event.rising), Kind::selector, event.rising, t);
        break;

    case Kind::selector: {
        double out = event.start + blocks.line.delay(code, event.rising) + fixed + drift_at(t);
        if (event.rising) {
            out = std::max(out, t);
            schedule(rx.feedback_rise(out), Kind::feedback);
            if (output_gated())
                output_rise_time = -1;
            else
                schedule(out, Kind::output_rise);
        } else {
            out = std::max(out + blocks.adjuster.width_change(differential, top->dac), t);
            // a closed gate shows the pump a dead output
            if (output_gated())
                pump_pulse(0);
            else
                schedule(out, Kind::output_fall);
        }
        break;
    }

    case Kind::output_rise:
        output_rise_time = t;
        break;

    case Kind::output_fall:
        if (output_rise_time >= 0)
            pump_pulse((t - output_rise_time) / T * 100);
        break;

    case Kind::feedback: {
        bool high = false;
        double distance = 0;
        double sample = blocks.detector.sample_time(t);
        ref_state(sample, high, distance);
        sampled = blocks.detector.late(high, distance, draw);

        std::vector<double> rises;
        for (double pin : pin_rises)
            rises.push_back(rx.ref_rise(pin));
        std::size_t bin = history.size();
        if (offset_sum.size() <= bin) {
            offset_sum.resize(bin + 1, 0);
            offset_count.resize(bin + 1, 0);
        }
        offset_sum[bin] += offset_to_nearest(sample, rises);
        offset_count[bin] += 1;
        break;
    }
    }
}

void ClosedLoop::pump_pulse(double duty_percent)
{
    if (top->pump_eq)
        differential = 0;
    else
        differential = blocks.pump.clamp(differential + blocks.pump.step(duty_percent, setup.clock));
}

// ref level at a sampling instant, and its distance to the nearest ref edge
void ClosedLoop::ref_state(double sample, bool& high, double& distance) const
{
    const model::Receiver& rx = blocks.receiver;
    double latest = -never;
    high = false;
    distance = never;
    for (double pin : pin_rises) {
        double rise = rx.ref_rise(pin);
        double fall = rx.ref_fall(pin + setup.duty * period());
        for (double edge : {rise, fall}) {
            distance = std::min(distance, std::fabs(sample - edge));
            if (edge <= sample && edge > latest) {
                latest = edge;
                high = edge == rise;
            }
        }
    }
}

void ClosedLoop::gate_changed(double time, bool by_control)
{
    bool selected = gate_en && (inv ? refb : ref);
    if (selected == line_level)
        return;
    line_level = selected;
    double delay = by_control ? blocks.gate.delay(false, selected) : blocks.gate.delay(inv, selected);
    if (!by_control && inv)
        delay += setup.inverted_skew;
    last_line_input = std::max(last_line_input, time + delay);
    schedule(time + delay, Kind::line_in, selected);
}

void ClosedLoop::logic_edge(const LogicEdge& edge)
{
    time_now = std::max(time_now, edge.time);
    top->pd_late = pd_late;
    top->cmp_high = cmp_high;
    top->lclk = edge.rising;
    top->eval();
    refresh(edge.time, edge.rising);
}

void ClosedLoop::reg_edge(double time)
{
    time_now = std::max(time_now, time);
    bool rising = reg_edges % 2 == 0;
    ++reg_edges;

    // the bus changes on the falling edge and is taken on the rising one
    if (!rising) {
        if (!bus.empty() && bus.front().stage == 2) {
            BusOp done = bus.front();
            bus.pop_front();
            done.value = top->reg_rdata;
            finished.push_back(done);
            top->reg_we = 0;
        }
        if (!bus.empty() && bus.front().stage == 0) {
            BusOp& next = bus.front();
            top->reg_addr = next.address & 0xf;
            top->reg_wdata = next.data;
            top->reg_we = next.write;
            top->eval();
            next.before = top->reg_rdata;
            next.stage = 1;
        }
    }

    top->reg_clk = rising;
    top->eval();
    if (rising && !bus.empty() && bus.front().stage == 1)
        bus.front().stage = 2;
    refresh(time, false);
}

void ClosedLoop::refresh(double time, bool lclk_rising)
{
    // the line counts as empty only once the logic has held its input low for longer than the line,
    // so that a short line or a long period cannot hide a move
    Selection next{top->sel_even, top->sel_odd, top->therm};
    bool idle = !gate_en && time - last_line_input > span;
    selector_monitor.observe(selection, next, idle, time);
    selection = next;
    Decoded decoded = decode(next);
    if (decoded.valid) {
        code.even_tap = decoded.even_tap;
        code.odd_tap = decoded.odd_tap;
        code.odd_weight = decoded.odd_weight;
    }

    bool control = bool(top->inv) != inv || bool(top->gate_en) != gate_en;
    bool strobe = top->cmp_clk && !cmp_clk;
    if (!top->gate_en && gate_en)
        gate_falls.push_back(time);
    inv = top->inv;
    gate_en = top->gate_en;
    pump_eq = top->pump_eq;
    cmp_clk = top->cmp_clk;
    cmp_az = top->cmp_az;

    if (control)
        gate_changed(time, true);
    if (pump_eq)
        differential = 0;
    if (strobe && !cmp_az)
        cmp_high = blocks.comparator.decide(differential, cmp_high);

    if (bool(top->lock) != lock_level) {
        lock_level = top->lock;
        trace.record(time, lock_level);
    }

    if (lclk_rising)
        history.push_back(
            Update{time, code.position(), inv, int(top->dac), pd_late, gate_en, pump_eq, bool(top->frozen), cmp_clk});
}

std::vector<BusOp> ClosedLoop::transact(const std::vector<BusOp>& operations)
{
    finished.clear();
    for (BusOp operation : operations) {
        operation.stage = 0;
        bus.push_back(operation);
    }
    long bound = 2 * long(operations.size()) + 4;
    for (long i = 0; i < bound && !bus.empty(); ++i)
        run_until(time_now + setup.reg_period);
    if (!bus.empty())
        throw model::Error("register bus: an access did not finish");
    return finished;
}

std::uint16_t ClosedLoop::read(int address)
{
    BusOp operation;
    operation.address = address;
    return transact({operation}).back().value;
}

void ClosedLoop::write(int address, std::uint16_t data)
{
    BusOp operation;
    operation.write = true;
    operation.address = address;
    operation.data = data;
    transact({operation});
}

double ClosedLoop::mean_offset(std::size_t first_update) const
{
    // the bin after the last update is still filling
    std::size_t end = std::min(history.size(), offset_sum.size());
    double sum = 0;
    long samples = 0;
    for (std::size_t bin = first_update; bin < end; ++bin) {
        sum += offset_sum[bin];
        samples += offset_count[bin];
    }
    if (samples == 0)
        throw model::Error("phase at the detector: no feedback edge in the window");
    return sum / samples;
}

}
