// ---------------------------------------------------------------------------
// logic.hpp              Verilated ikadro_logic and its register bus
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>

namespace ikadro::model {

// Register addresses and CTRL bits
namespace reg {
constexpr int ctrl = 0;
constexpr int n = 1;
constexpr int band = 2;
constexpr int gain = 3;
constexpr int status = 4;
constexpr int fine = 5;
constexpr int error = 6;
constexpr int kdco = 7;
constexpr int preset_fine = 8;
constexpr int preset_target = 9;
constexpr int kp = 10;
constexpr int ki = 11;
constexpr int phase = 12;
}  // namespace reg

namespace ctrl {
constexpr std::uint16_t bias_en = 1 << 0;
constexpr std::uint16_t rx_en = 1 << 1;
constexpr std::uint16_t dco_en = 1 << 2;
constexpr std::uint16_t cnt_en = 1 << 3;
constexpr std::uint16_t out_en = 1 << 4;
constexpr std::uint16_t run = 1 << 5;
constexpr std::uint16_t enable = 1 << 8;
constexpr std::uint16_t start = 1 << 9;
constexpr std::uint16_t soft_reset = 1 << 10;
}  // namespace ctrl

namespace status {
constexpr std::uint16_t locked = 1 << 15;
constexpr std::uint16_t phase_loop = 1 << 14;
}  // namespace status

// Sequencer states as STATUS reports them
namespace state {
constexpr int idle = 0;
constexpr int start = 2;
constexpr int search = 3;
constexpr int centre = 4;
constexpr int trim = 5;
constexpr int store = 6;
constexpr int move = 7;
constexpr int track = 8;
}  // namespace state

namespace error {
constexpr std::uint16_t runout = 1 << 0;
constexpr std::uint16_t trim = 1 << 1;
constexpr std::uint16_t no_oscillation = 1 << 2;
constexpr std::uint16_t round_trips = 1 << 3;
constexpr std::uint16_t loss_of_lock = 1 << 4;
constexpr std::uint16_t request = 1 << 5;
}  // namespace error

struct LogicInputs {
    bool rst = true;
    bool bus_en = false;
    bool bus_we = false;
    std::uint8_t bus_addr = 0;
    std::uint16_t bus_wdata = 0;
    std::uint8_t q = 0x0f;
    std::uint8_t count = 0;
    bool half = false;
};

struct LogicOutputs {
    int band = 0;
    int fine = 0;
    bool bias_en = false;
    bool rx_en = false;
    bool dco_en = false;
    bool cnt_en = false;
    bool out_en = false;
    int err = 0;
    int bin = 0;
    bool run = false;
};

// The RTL top, clocked by the model on both reference edges
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    LogicInputs in;

    void rise();
    void fall();
    std::uint16_t read(int address);         // bus_rdata follows bus_addr without a clock
    LogicOutputs out() const;

private:
    void apply();
    struct Verilated;
    std::unique_ptr<Verilated> core_;
};

}  // namespace ikadro::model
