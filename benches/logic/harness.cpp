// ===========================================================================
// harness.cpp   phase-domain loop around the Verilated logic
// ===========================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vpll_logic.h"
#include "verilated.h"

// ---------------------------------------------------------------------------
// Parameters of one corner
// ---------------------------------------------------------------------------

struct Model {
    double ref_ps = 0, divider_ps = 0, balance_ps = 0, decision_ps = 0, window_ps = 0, noise_ps = 0;
    double a[64] = {}, b[64] = {}, unit[64] = {};
};

// The bench hands over a checked parameter file as bare numbers: the six
// timing figures, then a, b and unit of each band.
static bool read_model(const std::string &path, Model &model) {
    std::ifstream in(path);
    double *timing[] = {&model.ref_ps, &model.divider_ps, &model.balance_ps,
                        &model.decision_ps, &model.window_ps, &model.noise_ps};
    for (double *value : timing)
        if (!(in >> *value))
            return false;
    for (int band = 0; band < 64; band++)
        if (!(in >> model.a[band] >> model.b[band] >> model.unit[band]))
            return false;
    std::string extra;
    return !(in >> extra);
}

// ---------------------------------------------------------------------------
// Case description
// ---------------------------------------------------------------------------

struct Write { long cycle; int address; int data; };
struct StateWrite { int state; int address; int data; };
struct Slip { long cycle; int counts; };
struct Jump { long cycle; double period_ps; };
struct Drift { long cycle; long cycles; double period_ps; };

struct Case {
    std::string name, model;
    long cycles = 1500, settle = 0;
    double ref_offset_ps = 0, dco_phase = 0, scale = 1, offset_ps = 0, noise_scale = 1, gain = 1;
    bool noise = false, histogram = false, trace = false;
    unsigned long seed = 1;
    long record_from = 0, mark = -1;
    std::vector<Write> writes;
    std::vector<StateWrite> state_writes;
    std::vector<Slip> slips, search_slips;
    std::vector<Jump> jumps;
    std::vector<Drift> drifts;
};

static std::vector<std::string> split(const std::string &text, char separator) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, separator))
        parts.push_back(item);
    return parts;
}

static bool parse_case(const std::string &line, Case &spec) {
    std::stringstream stream(line);
    std::string token;
    try {
        while (stream >> token) {
            size_t equal = token.find('=');
            if (equal == std::string::npos)
                return false;
            std::string key = token.substr(0, equal), value = token.substr(equal + 1);
            std::vector<std::string> parts = split(value, ':');
            if (key == "name") spec.name = value;
            else if (key == "model") spec.model = value;
            else if (key == "cycles") spec.cycles = std::stol(value);
            else if (key == "settle") spec.settle = std::stol(value);
            else if (key == "ref_offset") spec.ref_offset_ps = std::stod(value);
            else if (key == "dco_phase") spec.dco_phase = std::stod(value);
            else if (key == "scale") spec.scale = std::stod(value);
            else if (key == "offset") spec.offset_ps = std::stod(value);
            else if (key == "noise_scale") spec.noise_scale = std::stod(value);
            else if (key == "gain") spec.gain = std::stod(value);
            else if (key == "noise") spec.noise = std::stol(value) != 0;
            else if (key == "histogram") spec.histogram = std::stol(value) != 0;
            else if (key == "trace") spec.trace = std::stol(value) != 0;
            else if (key == "seed") spec.seed = std::stoul(value);
            else if (key == "record_from") spec.record_from = std::stol(value);
            else if (key == "mark") spec.mark = std::stol(value);
            else if (key == "write" && parts.size() == 3)
                spec.writes.push_back({std::stol(parts[0]), std::stoi(parts[1]), std::stoi(parts[2])});
            else if (key == "on_state" && parts.size() == 3)
                spec.state_writes.push_back(
                    {std::stoi(parts[0]), std::stoi(parts[1]), std::stoi(parts[2])});
            else if (key == "slip" && parts.size() == 2)
                spec.slips.push_back({std::stol(parts[0]), std::stoi(parts[1])});
            else if (key == "search_slip" && parts.size() == 2)
                spec.search_slips.push_back({std::stol(parts[0]), std::stoi(parts[1])});
            else if (key == "jump" && parts.size() == 2)
                spec.jumps.push_back({std::stol(parts[0]), std::stod(parts[1])});
            else if (key == "drift" && parts.size() == 3 && std::stol(parts[1]) > 0)
                spec.drifts.push_back({std::stol(parts[0]), std::stol(parts[1]), std::stod(parts[2])});
            else
                return false;
        }
    } catch (const std::exception &) {
        return false;
    }
    return !spec.name.empty() && !spec.model.empty() && spec.cycles > 0 && spec.settle >= 0;
}

// ---------------------------------------------------------------------------
// Closed loop
// ---------------------------------------------------------------------------

class Loop {
  public:
    Loop(const Case &spec, const Model &model, VerilatedContext *context)
        : spec(spec), model(model), logic(new Vpll_logic{context}),
          noise_draw(spec.seed), detector_draw(spec.seed * 2654435761UL + 7) {}

    void run();
    std::string report() const;

  private:
    static constexpr double NEVER = 1e300;
    static constexpr size_t FREQUENCY_SPAN = 256;
    static constexpr long QUIET_SPAN = FREQUENCY_SPAN + 64;
    enum State { SEARCH = 3, CORRECT = 4, RESTART = 5, MIDDLE = 7, TRACK = 8 };
    enum Event { RISE, FALL, COUNT, ARRIVE, FB_LOW, DECIDE, SLIP, SLIP_LOW, EVENTS };

    const Case &spec;
    const Model &model;
    std::unique_ptr<Vpll_logic> logic;
    std::mt19937_64 noise_draw;
    std::mt19937_64 detector_draw;
    std::normal_distribution<double> gaussian{0.0, 1.0};
    double when[EVENTS];

    // DCO and divider
    double now = 0, dco_time = 0, dco_phase = 0, period = 200, offset = 0;
    double count_target = NEVER;
    bool divider_held = true;
    int band = -1, fine = -1, prop = -1;

    // Detector and FB pulse
    int pending_decision = 0, dropped = 0;
    size_t next_slip = 0;
    std::vector<Slip> slips;
    std::vector<StateWrite> state_writes;

    // Observations
    double release = 0, phase_ps = 0, worst_phase = 0, locked_phase = NEVER;
    long cycle = 0, search_cycle = -1, lock_cycle = -1, relock_cycle = -1, fail_cycle = -1;
    long middle_cycle = -1, track_cycle = -1;
    long lol_events = 0, first_lol = -1, lock_drops = 0, en_unlocked = 0, en_cycles = 0;
    long locked_cycles = 0, cycle_slips = 0, moved_after_fail = 0;
    long run_length = 0, longest_locked = 0, longest_track = 0, quiet_cycles = 0;
    int last_decision = -1, measured_band = -1, search_band = -1, corrected_band = -1;
    int fail_band = -1, fail_fine = -1, fail_prop = -1;
    bool last_lock = false;
    int status_word = 0, divide_word = 0, entry_word = 0, regen = 0;
    std::vector<long> histogram = std::vector<long>(257, 0);

    // After the mark: lock drops, gears and states entered, last relock
    long mark_drops = 0, mark_first_drop = -1, mark_relock = -1, mark_slips = 0;
    int mark_locked = 0, mark_middle = 0, mark_search = 0, mark_fail = 0;
    int slips_reg = 0, pull_ins_reg = 0, moves_reg = 0;
    int raises_reg = 0, longest_reg = 0, step_up_reg = 0, step_down_reg = 0;

    // Raised gear and band moves: raises after the mark and in lock, the
    // last return to the tracking gear, the peak phase and the cycles with
    // the gate shut after the mark, and the landing error of each move
    long mark_raises = 0, mark_return = 0, mark_gate_shut = 0, raises_locked = 0;
    double mark_peak_phase = 0;
    bool last_raised = false;
    std::vector<long> move_cycles;
    std::vector<double> move_residuals;

    // FB arrivals for the final frequency, the state at the end of the run's
    // own cycles before any settling, and the record of injected slips
    std::vector<double> arrivals;
    double end_error_ppm = 0;
    int end_lock = 0, end_raised = 0;
    std::vector<long> slip_cycles, slip_locked, slip_drop;

    // The gain scales the bank about the middle of the fine range, so that
    // a band's centre stays and its step in fine codes moves by 1/gain.
    double period_of(int b, double f, int p) const {
        if (spec.gain == 1)
            return spec.scale * (model.a[b] + model.b[b] * f - model.unit[b] * p) + offset;
        return spec.scale * (model.a[b] + model.b[b] * 512
                             + spec.gain * (model.b[b] * (f - 512) - model.unit[b] * p)) + offset;
    }
    double landing(int b, double period_ps) const {
        double at_zero = period_of(b, 0, 0), at_one = period_of(b, 1, 0);
        return (period_ps - at_zero) / (at_one - at_zero);
    }
    // mean FB frequency over the last FREQUENCY_SPAN cycles against the
    // reference, ppm
    double frequency_error() const {
        if (arrivals.size() <= FREQUENCY_SPAN)
            return 1e6;
        double spacing = (arrivals.back() - arrivals[arrivals.size() - 1 - FREQUENCY_SPAN])
                         / FREQUENCY_SPAN;
        return (model.ref_ps / spacing - 1) * 1e6;
    }
    void advance_dco() {
        dco_phase += (now - dco_time) / period;
        dco_time = now;
    }
    double count_edge() const {
        return count_target >= NEVER ? NEVER : dco_time + (count_target - dco_phase) * period;
    }
    void eval() {
        logic->eval();
        follow_outputs();
    }
    void follow_outputs();
    void rising_edge();
    void falling_edge();
    void arrive();
    void slip();
    void aim_slip();
    void observe();
    int read_register(int address) {
        logic->reg_address = address;
        logic->eval();
        int value = logic->reg_read_data;
        logic->reg_address = 6;
        logic->eval();
        return value;
    }
};

// Codes and restart reach the DCO model as soon as the logic drives them.
void Loop::follow_outputs() {
    int new_band = logic->band, new_fine = logic->fine, new_prop = logic->prop;
    if (new_band != band || new_fine != fine || new_prop != prop) {
        advance_dco();
        band = new_band;
        fine = new_fine;
        prop = new_prop;
        period = period_of(band, fine, prop);
    }
    bool held = logic->restart;
    if (held && !divider_held) {
        divider_held = true;
        count_target = NEVER;
    } else if (!held && divider_held) {
        // the first DCO edge after the release counts as one
        advance_dco();
        divider_held = false;
        count_target = std::ceil(dco_phase) + 16 + logic->p - 1;
    }
}

void Loop::rising_edge() {
    // white frequency noise, a random step of the DCO's timing each cycle
    advance_dco();
    if (spec.noise)
        dco_phase -= spec.noise_scale * model.noise_ps * gaussian(noise_draw) / period;
    for (const Jump &jump : spec.jumps)
        if (jump.cycle == cycle + 1) {
            offset += jump.period_ps;
            period = period_of(band, fine, prop);
        }
    for (const Drift &drift : spec.drifts)
        if (cycle + 1 > drift.cycle && cycle + 1 <= drift.cycle + drift.cycles) {
            offset += drift.period_ps / drift.cycles;
            period = period_of(band, fine, prop);
        }

    // register writes taken by this edge
    logic->reg_write = 0;
    for (const Write &write : spec.writes)
        if (write.cycle == cycle + 1) {
            logic->reg_write = 1;
            logic->reg_address = write.address;
            logic->reg_data = write.data & 0xffff;
        }
    for (StateWrite &write : state_writes)
        if (write.state >= 0 && logic->state == write.state) {
            logic->reg_write = 1;
            logic->reg_address = write.address;
            logic->reg_data = write.data & 0xffff;
            write.state = -1;
        }

    int old_band = logic->band;
    double old_code = logic->integrator / 4096.0;
    logic->clk = 1;
    eval();
    logic->reg_write = 0;
    logic->reg_address = 6;
    eval();
    cycle++;
    if ((int)logic->band != old_band && logic->track && old_band >= 0) {
        double target = landing(logic->band, period_of(old_band, old_code, 0));
        move_cycles.push_back(cycle);
        move_residuals.push_back(logic->integrator / 4096.0 - target);
    }
    observe();
    if (spec.trace)
        std::fprintf(stderr, "%ld %d %d %d %d %d %d %.2f %d\n", cycle, (int)logic->state, band,
                     fine, prop, (int)logic->integrator, (int)logic->decision, phase_ps,
                     (int)logic->raised);
}

void Loop::falling_edge() {
    logic->clk = 0;
    eval();
    if (!logic->decision_valid)
        return;
    int decision = logic->decision;
    bool recording = logic->lock && cycle >= spec.record_from;
    if (decision == last_decision) {
        run_length++;
    } else {
        if (recording && last_decision >= 0 && spec.histogram)
            histogram[std::min<long>(run_length, 256)]++;
        run_length = 1;
    }
    last_decision = decision;
    if (recording)
        longest_locked = std::max(longest_locked, run_length);
    if (logic->track && !logic->lock)
        longest_track = std::max(longest_track, run_length);
}

// FB edge at the detector and the FB counter
void Loop::arrive() {
    double x = std::fmod(now - model.balance_ps - spec.ref_offset_ps, model.ref_ps);
    if (x < 0)
        x += model.ref_ps;
    double half = model.ref_ps / 2;
    phase_ps = x < half ? x : x - model.ref_ps;
    int late = x < half;
    if (std::min({x, std::fabs(x - half), model.ref_ps - x}) < model.window_ps / 2)
        late = (int)(detector_draw() & 1);
    pending_decision = late;
    when[DECIDE] = now + model.decision_ps;
    arrivals.push_back(now);
    // A phase step of a quarter period between two FB edges in lock is a
    // cycle slip, the sign of a lock at the wrong frequency.
    if (logic->lock) {
        if (locked_phase < NEVER && std::fabs(phase_ps - locked_phase) > model.ref_ps / 4) {
            cycle_slips++;
            mark_slips += spec.mark >= 0 && cycle > spec.mark;
        }
        locked_phase = phase_ps;
        if (cycle > lock_cycle + 64)
            worst_phase = std::max(worst_phase, std::fabs(phase_ps));
        if (spec.mark >= 0 && cycle > spec.mark)
            mark_peak_phase = std::max(mark_peak_phase, std::fabs(phase_ps));
    } else {
        locked_phase = NEVER;
    }
    if (dropped > 0) {
        dropped--;
        return;
    }
    logic->fb = 1;
    eval();
    when[FB_LOW] = now + 4 * period;
}

// A count added or lost between the divider and the FB counter, half a
// cycle after the rising edge of its cycle
void Loop::aim_slip() {
    when[SLIP] = next_slip < slips.size()
        ? spec.ref_offset_ps + model.ref_ps * slips[next_slip].cycle + model.ref_ps / 2 : NEVER;
}

void Loop::slip() {
    Slip &item = slips[next_slip];
    if (slip_cycles.empty() || slip_cycles.back() != item.cycle) {
        slip_cycles.push_back(item.cycle);
        slip_locked.push_back(logic->lock);
        slip_drop.push_back(-1);
    }
    if (item.counts < 0) {
        dropped += -item.counts;
    } else if (logic->fb) {
        when[SLIP] = when[FB_LOW] + 50;
        return;
    } else {
        logic->fb = 1;
        eval();
        when[SLIP_LOW] = now + 100;

        // one extra FB pulse each 200 ps until the slip's counts are in
        if (--item.counts > 0) {
            when[SLIP] = now + 200;
            return;
        }
    }
    next_slip++;
    aim_slip();
}

void Loop::observe() {
    bool lock = logic->lock;
    int state = logic->state;
    if (state == SEARCH && search_cycle < 0) {
        search_cycle = cycle;
        for (const Slip &item : spec.search_slips)
            slips.push_back({cycle + item.cycle, item.counts});
        std::sort(slips.begin() + next_slip, slips.end(),
                  [](const Slip &one, const Slip &other) { return one.cycle < other.cycle; });
        aim_slip();
    }
    if (state == SEARCH && search_band < 0)
        measured_band = logic->band;
    if (state == CORRECT && search_band < 0)
        search_band = logic->band;
    if (state == RESTART && search_band >= 0 && corrected_band < 0)
        corrected_band = logic->band;
    if (state == MIDDLE && middle_cycle < 0)
        middle_cycle = cycle;
    if (state == TRACK && track_cycle < 0)
        track_cycle = cycle;
    if (lock && lock_cycle < 0)
        lock_cycle = cycle;
    if (!lock && last_lock) {
        lock_drops++;
        for (size_t k = 0; k < slip_cycles.size(); k++)
            if (slip_drop[k] < 0 && slip_locked[k])
                slip_drop[k] = cycle - slip_cycles[k];
    }
    if (spec.mark >= 0 && cycle == spec.mark)
        mark_locked = lock;
    if (spec.mark >= 0 && cycle > spec.mark) {
        if (!lock && last_lock && ++mark_drops == 1)
            mark_first_drop = cycle;
        if (lock && !last_lock)
            mark_relock = cycle;
        mark_middle |= state == MIDDLE;
        mark_search |= state == SEARCH;
        mark_fail |= (int)logic->cal_fail;
    }
    bool raised = logic->raised;
    if (raised && !last_raised) {
        raises_locked += lock;
        mark_raises += spec.mark >= 0 && cycle > spec.mark;
    }
    if (spec.mark >= 0 && cycle > spec.mark) {
        if (!raised && last_raised)
            mark_return = cycle - spec.mark;
        mark_gate_shut += !logic->en_req;
    }
    last_raised = raised;
    quiet_cycles = lock && !raised ? quiet_cycles + 1 : 0;
    if (cycle == spec.cycles) {
        end_error_ppm = frequency_error();
        end_lock = lock;
        end_raised = raised;
    }
    if (lock && !last_lock && lol_events > 0 && relock_cycle < 0)
        relock_cycle = cycle;
    last_lock = lock;
    if (logic->lol_event && ++lol_events == 1)
        first_lol = cycle;
    if (logic->en_req) {
        en_cycles++;
        en_unlocked += !lock;
    }
    locked_cycles += lock;
    if (logic->cal_fail) {
        if (fail_cycle < 0) {
            fail_cycle = cycle;
            fail_band = logic->band;
            fail_fine = logic->fine;
            fail_prop = logic->prop;
        } else if (logic->band != fail_band || logic->fine != fail_fine || logic->prop != fail_prop) {
            moved_after_fail++;
        }
    }
}

void Loop::run() {
    state_writes = spec.state_writes;
    slips = spec.slips;
    std::sort(slips.begin(), slips.end(),
              [](const Slip &one, const Slip &other) { return one.cycle < other.cycle; });
    dco_phase = spec.dco_phase;
    offset = spec.offset_ps;

    // reset, released a quarter period after time zero
    logic->clk = 0;
    logic->rst_n = 1;
    logic->fb = 0;
    logic->early = 0;
    logic->late = 0;
    logic->reg_write = 0;
    logic->reg_address = 6;
    logic->reg_data = 0;
    logic->eval();
    logic->rst_n = 0;
    eval();
    now = spec.ref_offset_ps + model.ref_ps / 4;
    advance_dco();
    logic->rst_n = 1;
    eval();
    release = now;

    for (double &time : when)
        time = NEVER;
    when[RISE] = spec.ref_offset_ps + model.ref_ps;
    when[FALL] = when[RISE] + model.ref_ps / 2;
    aim_slip();

    // A settling run goes on past its cycles, at most settle more, until lock
    // has been held in the tracking gear over the span of the frequency
    // figure, so that a raise under way at the end finishes first.
    while (cycle < spec.cycles
           || (cycle < spec.cycles + spec.settle && quiet_cycles < QUIET_SPAN)) {
        when[COUNT] = count_edge();
        int next = 0;
        for (int event = 1; event < EVENTS; event++)
            if (when[event] < when[next])
                next = event;
        now = when[next];
        switch (next) {
        case RISE:
            rising_edge();
            when[RISE] += model.ref_ps;
            break;
        case FALL:
            falling_edge();
            when[FALL] += model.ref_ps;
            break;
        case COUNT:
            advance_dco();
            dco_phase = count_target;
            count_target += 16 + logic->p;
            when[ARRIVE] = now + model.divider_ps;
            break;
        case ARRIVE:
            when[ARRIVE] = NEVER;
            arrive();
            break;
        case FB_LOW:
        case SLIP_LOW:
            when[next] = NEVER;
            logic->fb = 0;
            eval();
            break;
        case DECIDE:
            when[DECIDE] = NEVER;
            logic->late = pending_decision;
            logic->early = !pending_decision;
            eval();
            break;
        case SLIP:
            slip();
            break;
        }
    }

    status_word = read_register(6);
    slips_reg = read_register(9);
    pull_ins_reg = read_register(10);
    moves_reg = read_register(11);
    raises_reg = read_register(12);
    longest_reg = read_register(13);
    step_up_reg = read_register(14);
    step_down_reg = read_register(15);
    if (last_raised)
        mark_return = -1;
    divide_word = read_register(1);
    entry_word = read_register(8);
    regen = logic->regen_req;
}

std::string Loop::report() const {
    std::ostringstream out;
    auto item = [&](const char *name, double value) { out << ' ' << name << '=' << value; };
    out << spec.name;
    item("cycles", cycle);
    item("settle_cycles", cycle - spec.cycles);
    item("quiet_cycles", quiet_cycles);
    item("settled", quiet_cycles >= QUIET_SPAN);
    item("lock_cycle", lock_cycle);
    item("lock_us", lock_cycle < 0 ? -1.0
         : (spec.ref_offset_ps + model.ref_ps * lock_cycle - release) * 1e-6);
    item("relock_cycle", relock_cycle);
    item("lock", logic->lock);
    item("cal_fail", logic->cal_fail);
    item("fail_cycle", fail_cycle);
    item("moved_after_fail", moved_after_fail);
    item("lol_events", lol_events);
    item("first_lol", first_lol);
    item("lock_drops", lock_drops);
    item("en_req", logic->en_req);
    item("en_cycles", en_cycles);
    item("en_unlocked", en_unlocked);
    item("regen_req", regen);
    item("locked_cycles", locked_cycles);
    item("slips", cycle_slips);
    item("worst_phase_ps", worst_phase);
    item("longest_locked", longest_locked);
    item("longest_track", longest_track);
    item("middle_cycle", middle_cycle);
    item("track_cycle", track_cycle);
    item("search_cycle", search_cycle);
    item("measured_band", measured_band);
    item("search_band", search_band);
    item("corrected_band", corrected_band);
    item("band", logic->band);
    item("fine", logic->fine);
    item("prop", logic->prop);
    item("p", logic->p);
    item("state", logic->state);
    item("status", status_word);
    item("divide", divide_word);
    item("entry", entry_word);
    item("period_ps", period);
    item("slips_reg", slips_reg);
    item("pull_ins", pull_ins_reg);
    item("band_moves", moves_reg);
    item("mark_locked", mark_locked);
    item("mark_drops", mark_drops);
    item("mark_first_drop", mark_first_drop);
    item("mark_relock", mark_relock);
    item("mark_slips", mark_slips);
    item("mark_middle", mark_middle);
    item("mark_search", mark_search);
    item("mark_fail", mark_fail);
    item("mark_raises", mark_raises);
    item("mark_return", mark_return);
    item("mark_gate_shut", mark_gate_shut);
    item("mark_peak_phase_ps", mark_peak_phase);
    item("raised", logic->raised);
    item("raises_locked", raises_locked);
    item("raises_reg", raises_reg);
    item("longest_reg", longest_reg);
    item("step_up_reg", step_up_reg);
    item("step_down_reg", step_down_reg);

    item("error_ppm", frequency_error());
    item("end_error_ppm", end_error_ppm);
    item("end_lock", end_lock);
    item("end_raised", end_raised);
    out << " injected=";
    if (slip_cycles.empty())
        out << "none";
    for (size_t k = 0; k < slip_cycles.size(); k++)
        out << (k ? "," : "") << slip_cycles[k] << ':' << slip_locked[k] << ':' << slip_drop[k];
    out << " moves=";
    if (move_cycles.empty())
        out << "none";
    for (size_t k = 0; k < move_cycles.size(); k++)
        out << (k ? "," : "") << move_cycles[k] << ':' << move_residuals[k];
    if (spec.histogram) {
        out << " histogram=";
        bool first = true;
        for (size_t length = 1; length < histogram.size(); length++)
            if (histogram[length]) {
                out << (first ? "" : ",") << length << ':' << histogram[length];
                first = false;
            }
        if (first)
            out << "none";
    }
    return out.str();
}

// ---------------------------------------------------------------------------
// Main: one case a line on standard input, one result a line out
// ---------------------------------------------------------------------------

int main(int argc, char **argv) {
    std::unique_ptr<VerilatedContext> context(new VerilatedContext);
    context->commandArgs(argc, argv);
    std::vector<std::pair<std::string, Model>> models;
    std::string line;
    long number = 0;
    std::cout.precision(8);
    while (std::getline(std::cin, line)) {
        number++;
        if (line.empty() || line[0] == '#')
            continue;
        Case spec;
        if (!parse_case(line, spec)) {
            std::fprintf(stderr, "harness: line %ld is not a case: %s\n", number, line.c_str());
            return 2;
        }
        auto found = std::find_if(models.begin(), models.end(),
                                  [&](const std::pair<std::string, Model> &entry) {
                                      return entry.first == spec.model;
                                  });
        if (found == models.end()) {
            Model model;
            if (!read_model(spec.model, model)) {
                std::fprintf(stderr, "harness: cannot read parameters %s\n", spec.model.c_str());
                return 2;
            }
            models.emplace_back(spec.model, model);
            found = models.end() - 1;
        }
        Loop loop(spec, found->second, context.get());
        loop.run();
        std::cout << loop.report() << std::endl;
    }
    return 0;
}
