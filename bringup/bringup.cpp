// ---------------------------------------------------------------------------
// bringup.cpp            bring-up firmware on the register bus
// ---------------------------------------------------------------------------
#include "bringup.hpp"

#include <algorithm>
#include <cstdarg>

#include "logic.hpp"

namespace ikadro::bringup {

namespace reg = model::reg;
namespace ctrl = model::ctrl;
namespace status = model::status;
namespace state = model::state;
namespace error = model::error;

namespace {

constexpr long reset_cycles = 5;

const char* const register_names[] = {"CTRL", "N", "BAND", "GAIN", "STATUS", "FINE", "ERROR", "KDCO",
                                      "PRESET_FINE", "PRESET_TARGET", "KP", "KI", "PHASE"};

const char* const state_names[] = {"IDLE", "POWER", "START", "SEARCH", "CENTRE",
                                   "TRIM", "STORE", "MOVE", "TRACK", "FAULT"};

constexpr int fault = 9;

const char* register_name(int address) {
    return address >= 0 && address < 13 ? register_names[address] : "unused";
}

std::string state_name(int code) { return code >= 0 && code <= fault ? state_names[code] : std::to_string(code); }

bool locked(std::uint16_t word) { return (word & status::locked) != 0; }

}  // namespace

// ---------------------------------------------------------------------------
// Register words
// ---------------------------------------------------------------------------

std::string error_names(std::uint16_t word) {
    static const struct {
        std::uint16_t bit;
        const char* name;
    } bits[] = {
        {error::runout, "band run-out"},
        {error::trim, "trim failure"},
        {error::no_oscillation, "no oscillation"},
        {error::round_trips, "round trips"},
        {error::loss_of_lock, "loss of lock"},
        {error::request, "request refused"},
    };
    std::string text;
    for (const auto& entry : bits)
        if (word & entry.bit) text += (text.empty() ? "" : ", ") + std::string(entry.name);
    return text.empty() ? "none" : text;
}

std::string status_text(std::uint16_t word) {
    return std::string(locked(word) ? "locked" : "not locked") +
           ((word & status::phase_loop) ? ", phase loop, " : ", frequency loop, ") +
           state_name((word >> 8) & 0x3f) + ", band " + std::to_string(word & 0x7f);
}

std::string register_text(int address, std::uint16_t word) {
    switch (address) {
    case reg::ctrl: {
        std::string text;
        if (word & ctrl::enable) text += "enable";
        if (word & ctrl::start) text += text.empty() ? "start" : ", start";
        if (word & 0x3f) text += (text.empty() ? "" : ", ") + std::string("manual enables");
        return text.empty() ? "off" : text;
    }
    case reg::band:
        return "top enabled band " + std::to_string((word >> 8) & 0x7f) +
               ((word & 0x8000) ? ", override band " + std::to_string(word & 0x7f) : ", no override");
    case reg::status:
        return status_text(word);
    case reg::error:
        return error_names(word);
    case reg::n:
    case reg::fine:
    case reg::kdco:
        return std::to_string(word);
    default:
        return "";
    }
}

// ---------------------------------------------------------------------------
// Bus access
// ---------------------------------------------------------------------------

void Firmware::say(const char* format, ...) {
    if (!log_) return;
    std::fprintf(log_, "%8ld  ", now_);
    va_list arguments;
    va_start(arguments, format);
    std::vfprintf(log_, format, arguments);
    va_end(arguments);
    std::fputc('\n', log_);
}

void Firmware::write(int address, std::uint16_t data) {
    say("write %-7s 0x%04x  %s", register_name(address), data, register_text(address, data).c_str());
    bus_.write(address, data);
    ++now_;
}

std::uint16_t Firmware::read(int address) {
    const std::uint16_t word = bus_.read(address);
    say("read  %-7s 0x%04x  %s", register_name(address), word, register_text(address, word).c_str());
    return word;
}

std::uint16_t Firmware::poll(int address) { return bus_.read(address); }

void Firmware::idle() {
    bus_.idle();
    ++now_;
}

// ERROR clears by writing 1 to each bit, so the bits read are written back
std::uint16_t Firmware::take_errors() {
    const std::uint16_t word = read(reg::error);
    if (word) write(reg::error, word);
    return word;
}

// ---------------------------------------------------------------------------
// Lock
// ---------------------------------------------------------------------------
// The lock flag falls with the write that starts a move. It counts only
// once it has been seen clear, so a lock of the old N never ends a wait.

long Firmware::wait_relock(long timeout, long* runout) {
    bool fallen = false;
    for (long k = 0; k <= timeout; ++k) {
        if (k > 0) idle();
        if (runout && *runout < 0 && (poll(reg::error) & error::runout)) *runout = k;
        if (!locked(poll(reg::status))) fallen = true;
        else if (fallen) return k;
    }
    return -1;
}

bool Firmware::hold_lock(long cycles) {
    for (long k = 1; k <= cycles; ++k) {
        idle();
        if (!locked(poll(reg::status))) {
            say("lock flag clear on read %ld of %ld", k, cycles);
            return false;
        }
    }
    say("lock flag held for %ld reads", cycles);
    return true;
}

Move Firmware::start_move(int address, std::uint16_t data, long timeout, long hold, long* runout) {
    Move move;
    move.address = address;
    move.data = data;
    move.from = poll(reg::n);
    move.write = now_;
    write(address, data);
    move.to = poll(reg::n);

    move.cycles = wait_relock(timeout, runout);
    if (move.cycles >= 0) {
        move.flag = now_;
        say("lock flag back %ld cycles after the write", move.cycles);
        move.held = hold_lock(hold);
    } else {
        say("no lock within %ld cycles of the write", timeout);
    }
    if (runout && *runout >= 0) say("run-out first read %ld cycles after the write", *runout);

    move.status = read(reg::status);
    move.fine = read(reg::fine);
    move.error = take_errors();
    return move;
}

// ---------------------------------------------------------------------------
// Steps
// ---------------------------------------------------------------------------

PowerUp Firmware::power_up(int n, long timeout, long hold) {
    PowerUp up;
    up.n = n;
    say("reset for %ld cycles", reset_cycles);
    bus_.reset(reset_cycles);
    now_ += reset_cycles;

    write(reg::n, static_cast<std::uint16_t>(n));
    up.enable = now_;
    write(reg::ctrl, ctrl::enable);

    // Calibration, with each stored band
    int previous = -1;
    for (long k = 1; k <= timeout; ++k) {
        idle();
        const std::uint16_t word = poll(reg::status);
        const int code = (word >> 8) & 0x3f;
        if (code != previous) {
            if (code == state::store) {
                up.stored_bands.push_back(word & 0x7f);
                say("N = %zu calibrated on band %d", 7 + up.stored_bands.size(), word & 0x7f);
            } else if (code != state::search && code != state::centre && code != state::trim) {
                say("state %s", state_name(code).c_str());
            }
            previous = code;
        }
        if (code == fault) break;
        if (locked(word)) {
            up.cycles = k;
            up.flag = now_;
            say("lock flag %ld cycles after the enable", k);
            break;
        }
    }
    if (up.cycles < 0) say("no lock within %ld cycles of the enable", timeout);
    else up.held = hold_lock(hold);

    up.status = read(reg::status);
    up.fine = read(reg::fine);
    up.kdco = read(reg::kdco);
    up.error = take_errors();
    return up;
}

Move Firmware::move(int n, long timeout, long hold) {
    return start_move(reg::n, static_cast<std::uint16_t>(n), timeout, hold);
}

Refusal Firmware::refuse(const std::string& what, int address, std::uint16_t data, long watch) {
    Refusal refusal;
    refusal.what = what;
    refusal.address = address;
    refusal.data = data;
    refusal.watch = watch;
    say("refused write, %s", what.c_str());
    refusal.before = read(address);
    refusal.n_before = address == reg::n ? refusal.before : read(reg::n);
    refusal.write = now_;
    write(address, data);

    refusal.error = read(reg::error);
    refusal.after = read(address);
    refusal.n_after = address == reg::n ? refusal.after : read(reg::n);
    refusal.held = hold_lock(watch);
    read(reg::status);
    refusal.error |= take_errors();
    return refusal;
}

Runout Firmware::runout(int top, int n, long timeout, long move_timeout, long hold) {
    Runout run;
    run.top = top;
    run.band_before = read(reg::band);
    const auto lowered = static_cast<std::uint16_t>((run.band_before & 0x80ff) | (top & 0x7f) << 8);

    say("lower the top enabled band to %d at N = %d", top, poll(reg::n));
    run.lowered = start_move(reg::band, lowered, move_timeout, hold);

    say("request N = %d", n);
    run.request = start_move(reg::n, static_cast<std::uint16_t>(n), timeout, hold, &run.runout);

    say("restore BAND");
    run.restored = start_move(reg::band, run.band_before, move_timeout, hold);
    return run;
}

Report Firmware::run(const Plan& plan) {
    Report report;
    say("step 1, power-up at N = %d", plan.start);
    report.power_up = power_up(plan.start, plan.power_up_timeout, plan.hold);
    if (report.power_up.cycles < 0) return report;

    say("step 2, moves of N");
    for (int n : plan.moves) {
        say("move %d -> %d", poll(reg::n), n);
        report.moves.push_back(move(n, plan.move_timeout, plan.hold));
    }

    say("step 3, refused writes");
    for (int n : plan.refused_n)
        report.refusals.push_back(refuse("N = " + std::to_string(n), reg::n, static_cast<std::uint16_t>(n), plan.hold));

    // An override one band above a top enabled band set at the band in use
    const int band = std::min(poll(reg::status) & 0x7f, 126);
    const auto beyond = static_cast<std::uint16_t>(0x8000 | band << 8 | (band + 1));
    report.refusals.push_back(refuse("override band " + std::to_string(band + 1) + " above top enabled band " +
                                         std::to_string(band),
                                     reg::band, beyond, plan.hold));

    say("step 4, band run-out at N = %d with top enabled band %d", plan.runout_n, plan.runout_top);
    report.runout = runout(plan.runout_top, plan.runout_n, plan.runout_timeout, plan.move_timeout, plan.hold);
    return report;
}

}  // namespace ikadro::bringup
