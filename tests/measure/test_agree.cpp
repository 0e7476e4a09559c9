// ---------------------------------------------------------------------------
// test_agree.cpp         short tests of the settling agreement
// ---------------------------------------------------------------------------
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "../../measure/agree.hpp"
#include "check.hpp"

using namespace harness;
using namespace ikadro;

namespace {

constexpr double t_ref = 4e-9;
constexpr double ps = 1e-12;

struct Case {
    int ramp_rows = 20;                                   // ramp down to the final mean
    double slope = 2.5 * ps;                              // a row
    double dip = 4 * ps;                                  // past the final mean, rows 24 to 35
    std::vector<double> cycle{0, 3, 5, -1, -4, -3};       // limit cycle, ps, zero mean
    double final_mean = -15 * ps;
    double sign = 1;                                      // -1 starts below the final mean
    int rows = 96;
};

// A straight ramp, a flat dip and a limit cycle. Averaged over one cycle the
// ramp stays straight, so the settling point is exact: the ramp meets the
// band of 10 ps at 10 / 2.5 = 4 rows before its end.
std::vector<SettleRow> make_rows(const Case& c) {
    std::vector<SettleRow> rows;
    const int dip_end = c.ramp_rows + 16;
    for (int i = 0; i < c.rows; ++i) {
        double shape = 0;
        if (i < c.ramp_rows) shape = c.slope * (c.ramp_rows - i);
        else if (i >= c.ramp_rows + 4 && i < dip_end) shape = -c.dip;
        const double cycle = c.cycle[i % c.cycle.size()] * ps;
        rows.push_back({50e-9 + i * t_ref, c.final_mean + c.sign * shape + cycle, 16});
    }
    rows.back().dco_cycles = 0;
    return rows;
}

std::string csv_text(const std::vector<SettleRow>& rows, const std::string& header = "time_ns") {
    std::ostringstream text;
    text.precision(10);
    text << header << ",error_ps,dco_cycles\n";
    for (const auto& row : rows)
        text << row.time * 1e9 << ',' << row.error * 1e12 << ',' << row.dco_cycles << '\n';
    return text.str();
}

std::vector<double> repeat(const std::vector<double>& cycle, int count) {
    std::vector<double> values;
    for (int i = 0; i < count; ++i) values.push_back(cycle[i % cycle.size()] * ps);
    return values;
}

int agreemeas(const std::string& arguments, std::string* output = nullptr) {
    return tool_status("build/bin/agreemeas " + arguments, output);
}

bool prints(const std::string& output, const std::string& line) {
    return output.find(line + "\n") != std::string::npos;
}

}  // namespace

int main() {
    // ---------------------------------------------------------------------
    // Limit-cycle period
    // ---------------------------------------------------------------------
    check(limit_cycle_period(repeat({0, 3, 5, -1, -4, -3}, 40), 32) == 6, "sawtooth of six rows");
    check(limit_cycle_period(repeat({0, 3, -1, -2}, 40), 32) == 4, "cycle of four rows");
    check(limit_cycle_period(repeat({2, -2}, 40), 32) == 2, "dither of two rows");
    check(limit_cycle_period(repeat({-7}, 40), 32) == 1, "a flat error needs no averaging");
    check(limit_cycle_period(repeat({0, 3, 5, -1, -4, -3, 0, 3, 5, -1, -4, -3, 0, 3, 5, -1, -4, -3, 1}, 60),
                             38) == 6,
          "cycles of six, six and seven rows read six");
    {
        std::vector<double> ramp;
        for (int i = 0; i < 40; ++i) ramp.push_back(i * 0.5 * ps);
        check(throws([&] { limit_cycle_period(ramp, 32); }), "a drifting hold window fails");
    }
    check(throws([] { limit_cycle_period(repeat({1, -1}, 20), 32); }), "fewer rows than the hold fails");

    // ---------------------------------------------------------------------
    // Peak to peak and raw overshoot
    // ---------------------------------------------------------------------
    check(near(hold_peak_to_peak({100, 1, 4, -5, 2}, 4), 9, 1e-12) &&
              near(hold_peak_to_peak({100, 1, -5, 4, 2}, 4), 9, 1e-12),
          "peak to peak of the hold window, largest first and last");
    check(near(hold_peak_to_peak({-100, 1, 4, -5, 2}, 3), 9, 1e-12) &&
              near(hold_peak_to_peak({-100, 1, 4, -5, 2}, 2), 7, 1e-12),
          "peak to peak leaves out the rows before the hold window");
    check(throws([] { hold_peak_to_peak({1, 2, 3}, 4); }), "peak to peak of too few rows fails");
    check(throws([] { hold_peak_to_peak({}, 2); }), "peak to peak of no rows fails");
    check(near(raw_overshoot_pct({10, -3, 0, -1, 0}, 0), 30, 1e-9) &&
              near(raw_overshoot_pct({10, -1, 0, -3, 0}, 0), 30, 1e-9),
          "raw overshoot takes the larger excursion in either order");
    check(near(raw_overshoot_pct({-10, 3, 0, 1, -2}, 0), 30, 1e-9) &&
              near(raw_overshoot_pct({-10, 1, 0, 3, -2}, 0), 30, 1e-9),
          "raw overshoot from below counts excursions above the mean");
    check(near(raw_overshoot_pct({25, 3, 4, 7}, 5), 10, 1e-9), "raw overshoot about a nonzero mean");
    check(near(raw_overshoot_pct({10, 1, 0, 5}, 0), 0, 1e-12), "no excursion past the mean is no overshoot");
    check(throws([] { raw_overshoot_pct({}, 0); }), "raw overshoot of no rows fails");
    check(throws([] { raw_overshoot_pct({2, -1, 1}, 2); }), "a first row on the mean fails");

    // ---------------------------------------------------------------------
    // Settling and overshoot
    // ---------------------------------------------------------------------
    for (const double sign : {1.0, -1.0}) {
        Case c;
        c.sign = sign;
        const Settling result = judge_settling(make_rows(c));
        const std::string name = sign > 0 ? " from above" : " from below";
        check(result.period == 6, "period of six rows" + name);
        check(near(result.final_mean, -15 * ps, 1e-18), "final mean -15 ps" + name);
        check(near(result.initial_offset, sign * 50 * ps, 1e-18), "initial offset of 50 ps" + name);
        check(near(result.settling_time, 16 * t_ref, 1e-15), "settles 64 ns after the first row" + name);
        check(near(result.overshoot_pct, 8.0, 1e-6), "4 ps past the mean on 50 ps is 8 %" + name);
        check(near(result.peak_to_peak, 9 * ps, 1e-18), "limit cycle of 9 ps peak to peak" + name);
    }
    {
        // The cycle's lowest row lies 4 ps below the mean and its highest
        // 5 ps above, so the raw peak over the dip differs by direction.
        Case c;
        check(near(judge_settling(make_rows(c)).raw_overshoot_pct, 16.0, 1e-6),
              "raw overshoot from above is the dip and 4 ps, 16 %");
        c.sign = -1;
        check(near(judge_settling(make_rows(c)).raw_overshoot_pct, 18.0, 1e-6),
              "raw overshoot from below is the dip and 5 ps, 18 %");
    }
    {
        Case c;
        c.ramp_rows = 24;
        c.dip = 5 * ps;
        const Settling result = judge_settling(make_rows(c));
        check(near(result.settling_time, 20 * t_ref, 1e-15), "a longer ramp settles 80 ns after the first row");
        check(near(result.overshoot_pct, 100.0 / 12, 1e-6), "5 ps past the mean on 60 ps is 8.33 %");
    }
    {
        Case c;
        c.dip = 0;
        c.cycle = {0};
        const Settling result = judge_settling(make_rows(c));
        check(result.period == 1 && near(result.overshoot_pct, 0, 1e-9), "a plain ramp has no overshoot");
        check(near(result.settling_time, 16 * t_ref, 1e-15), "a plain ramp settles as the averaged one");
    }
    {
        // The hold window holds one side of the threshold for 20 rows and
        // the other for 12, with no limit cycle, so the rows are judged as
        // they are: the final mean is 0.75 ps above -15 ps, and the ramp
        // meets the band 0.7 of a row after row 15.
        Case c;
        c.dip = 0;
        c.cycle = {0};
        auto rows = make_rows(c);
        for (int i = 64; i < 96; ++i) rows[i].error += (i < 84 ? 3 : -3) * ps;
        const Settling held = judge_settling(rows);
        check(!held.limit_cycle && held.period == 1, "a held window shows no limit cycle");
        check(near(held.final_mean, -14.25 * ps, 1e-18), "a held window's final mean is its raw mean");
        check(near(held.settling_time, 15.7 * t_ref, 1e-15), "a held window settles on the raw rows");
        check(near(held.peak_to_peak, 6 * ps, 1e-18), "a held window's peak to peak");
        for (int i = 64; i < 96; ++i) rows[i].error += (i < 84 ? 3 : -3) * ps;
        check(throws([&] { judge_settling(rows); }), "a held window wider than the band fails");
    }
    {
        Case c;
        c.rows = 30;
        check(throws([&] { judge_settling(make_rows(c)); }), "rows that end inside the ramp fail");
        Case flat;
        flat.slope = 0.3 * ps;
        check(throws([&] { judge_settling(make_rows(flat)); }), "a first row within the band fails");
        check(throws([] { judge_settling({}); }), "no rows fail");
    }
    check(near(agreement_error_pct(64, 80), 20, 1e-9) && near(agreement_error_pct(80, 64), 25, 1e-9),
          "agreement error is a share of the transistor figure");
    check(throws([] { agreement_error_pct(1, 0); }), "a zero transistor figure fails");

    // ---------------------------------------------------------------------
    // Files and the tool
    // ---------------------------------------------------------------------
    Case fast;
    Case slow;
    slow.ramp_rows = 24;
    slow.dip = 5 * ps;
    slow.cycle = {0, 3, -1, -2};
    const auto fast_path = write_file("agree_fast.csv", csv_text(make_rows(fast)));
    const auto slow_path = write_file("agree_slow.csv", csv_text(make_rows(slow), "t_ns"));
    {
        const auto rows = read_settle_csv(fast_path);
        check(rows.size() == 96 && near(rows[1].time, 54e-9, 1e-18) && near(rows[0].error, 35 * ps, 1e-18) &&
                  rows[0].dco_cycles == 16 && rows.back().dco_cycles == 0,
              "reads the lockmeas csv in seconds");
        check(read_settle_csv(slow_path).size() == 96, "reads a t_ns header");
    }
    {
        std::string output;
        check(agreemeas(fast_path + " " + slow_path, &output) == 0, "tool reads two good files");
        check(prints(output, "settling_ns_model = 64.000") && prints(output, "settling_ns_transistor = 80.000"),
              "tool prints both settling times");
        check(prints(output, "overshoot_pct_model = 8.00") && prints(output, "overshoot_pct_transistor = 8.33"),
              "tool prints both overshoots");
        check(prints(output, "limit_cycle_cycles_transistor = 4") &&
                  prints(output, "limit_cycle_cycles_model = 6"),
              "tool prints the transistor run's period and the model's");
        check(prints(output, "limit_cycle_pp_ps_transistor = 5.000") &&
                  prints(output, "limit_cycle_pp_ps_model = 9.000"),
              "tool prints each run's peak to peak");
        check(prints(output, "overshoot_raw_pct_transistor = 11.67") &&
                  prints(output, "overshoot_raw_pct_model = 16.00"),
              "tool prints each run's raw overshoot");
        check(prints(output, "settling_error_pct = 20.00") && prints(output, "overshoot_error_pct = 4.00"),
              "tool prints errors as a share of the transistor figures");
        check(agreemeas(slow_path + " " + fast_path, &output) == 0 &&
                  prints(output, "settling_error_pct = 25.00") && prints(output, "overshoot_error_pct = 4.17"),
              "tool with the files swapped divides by the other run");
        check(prints(output, "limit_cycle_pp_ps_model = 5.000") &&
                  prints(output, "limit_cycle_pp_ps_transistor = 9.000") &&
                  prints(output, "overshoot_raw_pct_model = 11.67") &&
                  prints(output, "overshoot_raw_pct_transistor = 16.00") &&
                  prints(output, "limit_cycle_cycles_model = 4"),
              "tool with the files swapped swaps the limit-cycle and raw figures");
        Case held;
        held.dip = 0;
        held.cycle = {0};
        auto held_rows = make_rows(held);
        for (int i = 64; i < 96; ++i) held_rows[i].error += (i < 84 ? 3 : -3) * ps;
        const auto held_path = write_file("agree_held.csv", csv_text(held_rows));
        check(agreemeas(held_path + " " + slow_path, &output) == 0 &&
                  prints(output, "limit_cycle_cycles_model = 0") &&
                  prints(output, "limit_cycle_cycles_transistor = 4") &&
                  prints(output, "limit_cycle_pp_ps_model = 6.000"),
              "tool prints no limit cycle for a held window");
        check(agreemeas(fast_path + " " + slow_path + " --band-ps 7.5", &output) == 0 &&
                  prints(output, "settling_ns_model = 68.000"),
              "a band of 7.5 ps settles one row later");
    }
    {
        const std::string good = csv_text(make_rows(fast));
        const auto bad = [&](const std::string& name, const std::string& text) {
            return agreemeas(write_file(name, text) + " " + slow_path) != 0 &&
                   agreemeas(slow_path + " " + write_file(name, text)) != 0;
        };
        check(agreemeas("build/tests/agree_missing.csv " + slow_path) != 0, "tool fails on a missing file");
        check(bad("agree_empty.csv", ""), "tool fails on an empty file");
        check(bad("agree_header.csv", "time,error,cycles\n" + good.substr(good.find('\n') + 1)),
              "tool fails on a wrong header");
        std::string garbled = good;
        garbled.replace(garbled.find("\n66,"), 4, "\n6x,");
        check(bad("agree_garbled.csv", garbled), "tool fails on a garbled time");
        std::string short_row = good;
        short_row.replace(short_row.find(",16\n"), 4, "\n");
        check(bad("agree_short_row.csv", short_row), "tool fails on a row of two fields");
        std::string skipped = good;
        const size_t line = skipped.find("\n70,");
        skipped.erase(line, skipped.find('\n', line + 1) - line);
        check(bad("agree_skipped.csv", skipped), "tool fails on a skipped reference edge");
        Case few;
        few.rows = 33;
        check(bad("agree_few.csv", csv_text(make_rows(few))), "tool fails on a short file");
        check(agreemeas(fast_path) != 0, "tool fails with one file");
        check(agreemeas(fast_path + " " + slow_path + " --hold x") != 0, "tool fails on a bad option");
    }

    return summary();
}
