#pragma once

#include "logic_monitor.hpp"
#include "loop.hpp"

#include <cstdint>
#include <deque>
#include <memory>
#include <queue>
#include <random>
#include <vector>

class Vdll_ctrl;
class VerilatedContext;

namespace logicbench {

enum Register { ctrl = 0, status = 1, code = 2, duty = 3, override_code = 4, override_duty = 5 };

// every block of the model from one parameter set, with both loops closed on block figures
model::Blocks closed_blocks(const model::Params& params);

struct Setup {
    double clock = 1.6e9;
    double duty = 0.5;
    double phase = 0;               // fb minus ref at cell 6 with inv 0
    double inverted_skew = 0;       // added to the inverted path
    double logic_delay = 0;         // lclk insertion plus code-output delay
    double fixed_reserve = 0;       // path delay after the interpolator kept beyond the adjuster's pull
    double reg_period = 5e-9;
    double reg_phase = 1.3e-9;
    int divider_start = 0;
    long reset_cycles = 24;
    std::uint64_t seed = 1;
};

// outputs of dll_ctrl at an lclk rising edge, and the decision it used
struct Update {
    double time = 0;
    int position = 0;
    bool inv = false;
    int dac = 0;
    bool late = false;
    bool gate_en = false;
    bool pump_eq = false;
    bool frozen = false;
    bool cmp_clk = false;
};

struct BusOp {
    bool write = false;
    int address = 0;
    std::uint16_t data = 0;
    int stage = 0;
    std::uint16_t before = 0;       // read data just after the address was driven
    std::uint16_t value = 0;        // read data one register clock later
};

// the Verilated dll_ctrl with the block equations of the event model closed around it. unlike the
// model's own runs it drives every port, so that standby, the register bus, reference gaps and a
// drifting path can be scripted
class ClosedLoop {
public:
    ClosedLoop(const model::Blocks& blocks, const Setup& setup);
    ~ClosedLoop();
    ClosedLoop(const ClosedLoop&) = delete;
    ClosedLoop& operator=(const ClosedLoop&) = delete;

    void run_until(double time);
    void run_cycles(long cycles) { run_until(time_now + cycles * period()); }
    double now() const { return time_now; }
    double period() const { return 1 / setup.clock; }
    double reset_release() const { return release_time; }
    const Setup& settings() const { return setup; }

    // stimulus
    void stop_reference() { stopped = true; }
    void start_reference();
    void set_stby(bool level);
    void ramp_fixed_delay(double seconds_per_second);

    // register bus, one access at a time
    std::vector<BusOp> transact(const std::vector<BusOp>& operations);
    std::uint16_t read(int address);
    void write(int address, std::uint16_t data);

    // observation
    const std::vector<Update>& updates() const { return history; }
    const LockTrace& lock_trace() const { return trace; }
    const SelectorMonitor& monitor() const { return selector_monitor; }
    const std::vector<double>& restarts() const { return gate_falls; }
    bool lock() const { return lock_level; }
    bool gate_stby() const;
    int position() const { return code.position(); }
    double last_pin_rise() const { return pin_rises.empty() ? -1 : pin_rises.back(); }
    double mean_offset(std::size_t first_update) const;
    long close_edges() const { return drawn_orders; }

private:
    enum class Kind { pin, release, ref_rise, ref_fall, refb_rise, refb_fall, line_in, selector, output_rise,
                      output_fall, feedback };

    struct Event {
        double time;
        long order;
        Kind kind;
        bool rising;
        double start;
        long tag;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct LogicEdge {
        double time;
        bool rising;
    };

    const model::Blocks& blocks;
    Setup setup;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vdll_ctrl> top;
    std::mt19937_64 draw;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    std::deque<LogicEdge> logic_edges;
    long order = 0;
    double time_now = 0;
    double release_time = 0;

    // pins and receiver
    bool stopped = false;
    long generation = 0;
    std::deque<double> pin_rises;
    bool ref = false, refb = false;

    // gate, line and the path after it
    bool line_level = false;
    double last_line_input = -1;
    double span = 0;
    double fixed = 0;
    double drift_base = 0, drift_start = 0, drift_rate = 0;

    // detector and divider
    bool sampled = false, retimed = false, pd_late = false;
    int count = 0;

    // duty corrector
    double differential = 0;
    bool cmp_high = false;
    double output_rise_time = -1;

    // register clock and bus
    long reg_edges = 0;
    long drawn_orders = 0;
    std::deque<BusOp> bus;
    std::vector<BusOp> finished;

    // outputs in force
    Selection selection;
    model::Code code = model::Code::from_position(96);
    bool inv = false, gate_en = false, pump_eq = true, cmp_clk = false, cmp_az = false;
    bool lock_level = false;

    // records
    std::vector<Update> history;
    LockTrace trace;
    SelectorMonitor selector_monitor;
    std::vector<double> gate_falls;
    std::vector<double> offset_sum;
    std::vector<long> offset_count;

    void schedule(double time, Kind kind, bool rising = false, double start = 0, long tag = 0);
    double next_reg_edge() const { return setup.reg_phase + reg_edges * setup.reg_period / 2; }
    double drift_at(double time) const { return drift_base + drift_rate * (time - drift_start); }
    bool output_gated() const;
    void process(const Event& event);
    void logic_edge(const LogicEdge& edge);
    void reg_edge(double time);
    void refresh(double time, bool lclk_rising);
    void gate_changed(double time, bool by_control);
    void ref_state(double sample, bool& high, double& distance) const;
    void pump_pulse(double duty_percent);
};

}
