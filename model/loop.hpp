#pragma once

#include "blocks.hpp"
#include "logic.hpp"

#include <deque>
#include <optional>
#include <queue>
#include <vector>

namespace model {

// the phase runs close the duty loop on the counter alone and the duty runs close the phase loop
// on the position alone, so that each reads only the figures of its own bench
struct Blocks {
    Receiver receiver;
    Gate gate;
    Line line;
    Adjuster adjuster;
    Pump pump;
    Comparator comparator;
    Detector detector;
    Divider divider;
    Synchroniser synchroniser;
    bool ideal_phase = false;
    bool ideal_duty = false;
    int ideal_lock_position = 512;
    int ideal_dac = 32;

    static Blocks phase(const Params& params);
    static Blocks duty(const Params& params);
};

struct Case {
    double clock = 1.6e9;
    double duty = 0.5;              // input duty at the pins
    double phase = 0;               // fb minus ref at the start code
    Code start_code = Code::from_position(96);
    bool start_inv = false;
    double inverted_skew = 0;       // added to the inverted path
    double logic_delay = 0;         // lclk insertion plus code-output delay
    double reg_period = 5e-9;
    double reg_phase = 1.3e-9;
    std::uint64_t seed = 1;
    long cycles = 4096;
    std::optional<Preset> preset;
};

struct Update {
    double time = 0;
    int position = 0;
    int inv = 0;
    int dac = 0;
    int late = 0;
    int lock = 0;
};

class Simulation {
public:
    Simulation(const Blocks& blocks, const Case& run);

    void run_until(double time);
    void stop_reference() { stopped = true; }

    double period() const { return 1 / setup.clock; }
    double now() const { return time_now; }
    double last_ref_rise() const { return ref_rise_time; }
    bool lock() const { return outputs.lock; }

    // lock flag changes, each at a register clock edge
    std::vector<std::pair<double, bool>> lock_changes;
    std::vector<Update> updates;
    std::vector<double> phase_sum;      // output minus pins, summed over each update
    std::vector<long> phase_count;
    double last_bad_duty = 0;           // end of the last output pulse outside 50 +- 2%
    long output_pulses = 0;
    double pump_peak = 0;               // largest |vp - vn| since the last clear_pump
    double pump_sum = 0;                // vp - vn after each output cycle since then, summed and counted
    long pump_count = 0;
    double zero_peak = 0;               // largest abs(comparator's stored zero) at a strobe since then
    void clear_pump() { pump_peak = 0; pump_sum = 0; pump_count = 0; zero_peak = 0; }

private:
    enum class Kind { pin, ref_rise, ref_fall, refb_rise, refb_fall, line_in, selector, output_rise, output_fall,
                      feedback };

    struct Event {
        double time;
        long order;
        Kind kind;
        bool rising;
        double start;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct LogicEdge {
        double time;
        bool rising;
    };

    const Blocks& blocks;
    Case setup;
    Logic logic;
    Outputs outputs;
    std::mt19937_64 draw;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    std::deque<LogicEdge> logic_edges;
    long order = 0;
    double time_now = 0;
    double fixed = 0;

    // pins and receiver
    long pins_sent = 0;
    bool stopped = false;
    double ref_rise_time = -1;
    bool ref = false, refb = false;

    // gate and line
    bool line_level = false;

    // detector and divider
    bool sampled = false, retimed = false, pd_late = false;
    int count = 0;

    // duty corrector
    double differential = 0;
    bool cmp_high = false;
    double cmp_zero = 0;                // the comparator's stored zero, referred to its input
    double cmp_zero_time = 0;
    double output_rise_time = -1;

    // register clock
    long reg_edges = 0;

    void schedule(double time, Kind kind, bool rising = false, double start = 0);
    bool output_gated() const { return outputs.gate_stby && outputs.frozen; }
    double next_reg_edge() const;
    void process(const Event& event);
    void logic_edge(const LogicEdge& edge);
    void reg_edge(double time);
    void apply(const Outputs& next, double time);
    void gate_changed(double time, bool by_control);
    void ref_state(double sample, bool& high, double& distance) const;
};

double fixed_delay(const Blocks& blocks, const Case& run);
double wrap(double value, double period);

}
