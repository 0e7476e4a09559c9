// ---------------------------------------------------------------------------
// bringup.hpp            bring-up firmware on the register bus
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

#include "chip.hpp"

namespace ikadro::bringup {

using model::Bus;

// Register contents in words
std::string error_names(std::uint16_t word);
std::string status_text(std::uint16_t word);
std::string register_text(int address, std::uint16_t word);

// Every time below is the firmware's own count of reference cycles since the
// Firmware was made, one a bus write or idle cycle. A lock time stamps the
// STATUS read made after that many cycles.

struct PowerUp {
    int n = 0;
    long enable = -1;                 // cycle of the CTRL write
    long cycles = -1;                 // CTRL write to the lock flag, -1 on time-out
    long flag = -1;                   // time of the read that saw the flag
    bool held = false;                // flag set on every read of the hold
    std::vector<int> stored_bands;    // band of each N at its STORE, N = 8 first
    std::uint16_t status = 0;
    std::uint16_t fine = 0;
    std::uint16_t kdco = 0;
    std::uint16_t error = 0;
};

// A write that starts a move, of N or of BAND
struct Move {
    int address = 0;
    std::uint16_t data = 0;
    int from = 0;                     // N before and after the write
    int to = 0;
    long write = -1;                  // cycle of the write
    long cycles = -1;                 // write to the lock flag's return, -1 on time-out
    long flag = -1;
    bool held = false;
    std::uint16_t status = 0;
    std::uint16_t fine = 0;
    std::uint16_t error = 0;
};

// A write the logic must refuse
struct Refusal {
    std::string what;
    int address = 0;
    std::uint16_t data = 0;
    std::uint16_t before = 0;         // register read before and after the write
    std::uint16_t after = 0;
    std::uint16_t n_before = 0;
    std::uint16_t n_after = 0;
    long write = -1;
    long watch = 0;                   // reads of STATUS after the write
    bool held = false;                // flag set on every one of them
    std::uint16_t error = 0;
};

struct Runout {
    int top = 0;                      // top enabled band written
    std::uint16_t band_before = 0;    // BAND restored at the end
    Move lowered;                     // BAND write at the N in use
    Move request;                     // N write with the band lowered
    long runout = -1;                 // N write to the first run-out read, -1 if none
    Move restored;                    // BAND write back
};

struct Plan {
    int start = 16;
    std::vector<int> moves{8, 16, 12, 8, 12, 9, 12, 10, 12, 11, 12, 13, 12, 14, 12, 15, 12, 16, 12};
    std::vector<int> refused_n{7, 17};
    int runout_top = 127;
    int runout_n = 16;
    long power_up_timeout = 20000;
    long move_timeout = 1000;
    long runout_timeout = 2000;
    long hold = 64;
};

struct Report {
    PowerUp power_up;
    std::vector<Move> moves;
    std::vector<Refusal> refusals;
    Runout runout;
};

class Firmware {
public:
    explicit Firmware(Bus& bus, std::FILE* log = nullptr) : bus_(bus), log_(log) {}

    long now() const { return now_; }

    // The whole bring-up: power-up, moves, refused writes, run-out
    Report run(const Plan& plan);

    PowerUp power_up(int n, long timeout, long hold);
    Move move(int n, long timeout, long hold);
    Refusal refuse(const std::string& what, int address, std::uint16_t data, long watch);
    Runout runout(int top, int n, long timeout, long move_timeout, long hold);

private:
    void write(int address, std::uint16_t data);
    std::uint16_t read(int address);           // printed
    std::uint16_t poll(int address);           // not printed
    void idle();
    Move start_move(int address, std::uint16_t data, long timeout, long hold, long* runout = nullptr);
    long wait_relock(long timeout, long* runout);
    bool hold_lock(long cycles);
    std::uint16_t take_errors();
    void say(const char* format, ...) __attribute__((format(printf, 2, 3)));

    Bus& bus_;
    std::FILE* log_;
    long now_ = 0;
};

}  // namespace ikadro::bringup
