// ---------------------------------------------------------------------------
// agree.cpp              settling of the model against the transistors
// ---------------------------------------------------------------------------
#include "agree.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ikadro {

namespace {

double field_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": bad number '" + text + "'");
    return value;
}

}  // namespace

std::vector<SettleRow> read_settle_csv(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);

    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + " is empty");
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line != "time_ns,error_ps,dco_cycles" && line != "t_ns,error_ps,dco_cycles")
        throw std::runtime_error(path + " has no time_ns,error_ps,dco_cycles header");

    std::vector<SettleRow> rows;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        const std::string where = path + " line " + std::to_string(number);
        std::vector<std::string> fields;
        std::istringstream split(line);
        for (std::string field; std::getline(split, field, ',');) fields.push_back(field);
        if (fields.size() != 3 || line.back() == ',')
            throw std::runtime_error(where + ": needs three fields");

        SettleRow row;
        row.time = field_number(fields[0], where) * 1e-9;
        row.error = field_number(fields[1], where) * 1e-12;
        char* end = nullptr;
        const long cycles = std::strtol(fields[2].c_str(), &end, 10);
        if (fields[2].empty() || *end != '\0' || cycles < 0)
            throw std::runtime_error(where + ": bad DCO cycle count '" + fields[2] + "'");
        row.dco_cycles = static_cast<int>(cycles);
        if (!rows.empty() && !(row.time > rows.back().time))
            throw std::runtime_error(where + ": time does not advance");
        rows.push_back(row);
    }
    if (rows.size() < 3) throw std::runtime_error(path + " holds fewer than three rows");

    // one row a reference edge
    std::vector<double> intervals;
    for (size_t i = 1; i < rows.size(); ++i) intervals.push_back(rows[i].time - rows[i - 1].time);
    std::vector<double> sorted = intervals;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double typical = sorted[sorted.size() / 2];
    for (size_t i = 0; i < intervals.size(); ++i)
        if (std::fabs(intervals[i] - typical) > 0.1 * typical)
            throw std::runtime_error(path + " line " + std::to_string(i + 3) +
                                     ": rows are not one reference cycle apart");
    return rows;
}

int limit_cycle_period(const std::vector<double>& error, int hold) {
    if (hold < 4) throw std::runtime_error("the hold window needs at least four rows");
    if (static_cast<int>(error.size()) < hold) throw std::runtime_error("fewer rows than the hold window");

    std::vector<double> window(error.end() - hold, error.end());
    double mean = 0;
    for (double e : window) mean += e;
    mean /= hold;
    double power = 0;
    for (double& e : window) {
        e -= mean;
        power += e * e;
    }
    power /= hold;
    if (std::sqrt(power) < 1e-15) return 1;

    // autocorrelation with the unbiased scale
    const int lags = hold / 2;
    std::vector<double> r(lags + 2, 0.0);
    for (int p = 1; p <= lags + 1 && p < hold; ++p) {
        double sum = 0;
        for (int i = 0; i + p < hold; ++i) sum += window[i] * window[i + p];
        r[p] = sum / (hold - p) / power;
    }

    int negative = 1;
    while (negative <= lags && r[negative] >= 0) ++negative;
    if (negative > lags) throw std::runtime_error("the hold window shows no limit cycle");
    double largest = 0;
    for (int p = negative; p <= lags; ++p) largest = std::max(largest, r[p]);
    if (!(largest > 0)) throw std::runtime_error("the hold window shows no limit cycle");
    for (int p = negative + 1; p <= lags; ++p)
        if (r[p] >= r[p - 1] && r[p] >= r[p + 1] && r[p] >= 0.5 * largest) return p;
    throw std::runtime_error("the hold window shows no limit cycle");
}

double hold_peak_to_peak(const std::vector<double>& error, int hold) {
    if (hold < 2) throw std::runtime_error("the hold window needs at least two rows");
    if (static_cast<int>(error.size()) < hold) throw std::runtime_error("fewer rows than the hold window");
    const auto [low, high] = std::minmax_element(error.end() - hold, error.end());
    return *high - *low;
}

double raw_overshoot_pct(const std::vector<double>& error, double final_mean) {
    if (error.empty()) throw std::runtime_error("no rows for the overshoot");
    const double offset = error.front() - final_mean;
    if (!(std::fabs(offset) > 0)) throw std::runtime_error("the first row sits on the final mean");
    const double sign = offset > 0 ? 1.0 : -1.0;
    double peak = 0;
    for (double e : error) peak = std::max(peak, -(e - final_mean) * sign);
    return 100.0 * peak / std::fabs(offset);
}

Settling judge_settling(const std::vector<SettleRow>& rows, const AgreeSettings& settings) {
    if (!(settings.band > 0)) throw std::runtime_error("the settling band must be positive");
    const int count = static_cast<int>(rows.size());
    if (count < settings.hold + 2)
        throw std::runtime_error("too few rows (" + std::to_string(count) + ") for a hold window of " +
                                 std::to_string(settings.hold));

    Settling result;
    std::vector<double> error;
    for (const auto& row : rows) error.push_back(row.error);
    try {
        result.period = limit_cycle_period(error, settings.hold);
    } catch (const std::runtime_error&) {
        if (!(hold_peak_to_peak(error, settings.hold) <= settings.band)) throw;
        result.period = 1;
        result.limit_cycle = false;
    }
    const int period = result.period;

    // averages over one period
    for (int j = 0; j + period <= count; ++j) {
        double time = 0, sum = 0;
        for (int i = j; i < j + period; ++i) {
            time += rows[i].time;
            sum += rows[i].error;
        }
        result.time.push_back(time / period);
        result.average.push_back(sum / period);
    }

    const int whole = settings.hold / period * period;
    double sum = 0;
    for (int i = count - whole; i < count; ++i) sum += error[i];
    result.final_mean = sum / whole;
    result.initial_offset = error.front() - result.final_mean;
    if (!(std::fabs(result.initial_offset) > settings.band))
        throw std::runtime_error("the first row lies within the band, so there is no step to judge");

    // settling time
    const int averages = static_cast<int>(result.average.size());
    int outside = -1;
    for (int j = 0; j < averages; ++j)
        if (std::fabs(result.average[j] - result.final_mean) > settings.band) outside = j;
    if (outside == averages - 1) throw std::runtime_error("the averaged error never settles in the band");
    double settled = result.time[0];
    if (outside >= 0) {
        const double a = result.average[outside] - result.final_mean;
        const double b = result.average[outside + 1] - result.final_mean;
        const double level = a > 0 ? settings.band : -settings.band;
        const double fraction = (a - level) / (a - b);
        settled = result.time[outside] + fraction * (result.time[outside + 1] - result.time[outside]);
    }
    result.settling_time = settled - rows.front().time;

    // overshoot against the first row's offset
    const double sign = result.initial_offset > 0 ? 1.0 : -1.0;
    double peak = 0;
    for (double average : result.average) peak = std::max(peak, -(average - result.final_mean) * sign);
    result.overshoot_pct = 100.0 * peak / std::fabs(result.initial_offset);

    result.raw_overshoot_pct = raw_overshoot_pct(error, result.final_mean);
    result.peak_to_peak = hold_peak_to_peak(error, settings.hold);
    return result;
}

double agreement_error_pct(double model, double transistor) {
    if (!std::isfinite(model) || !std::isfinite(transistor))
        throw std::runtime_error("an agreement figure is not finite");
    if (transistor == 0) throw std::runtime_error("the transistor figure is zero, so no share can be formed");
    return 100.0 * std::fabs(model - transistor) / std::fabs(transistor);
}

}  // namespace ikadro
