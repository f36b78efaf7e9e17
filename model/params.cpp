#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace dipra {

const std::vector<std::pair<int, int>>& sequencerSteps()
{
    static const std::vector<std::pair<int, int>> steps = {
        {0, 6}, {6, 5}, {5, 4}, {4, 3}, {3, 2}, {2, 1}, {1, 0}, {6, 0}};
    return steps;
}

double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double x, double step)
{
    if (x <= grid.front()) return values.front();
    if (x >= grid.back()) return values.back();
    size_t low;
    if (step > 0) {
        low = std::min(size_t((x - grid.front()) / step), grid.size() - 2);
        if (x < grid[low] && low > 0) --low;
        if (x >= grid[low + 1] && low + 2 < grid.size()) ++low;
    } else {
        low = std::upper_bound(grid.begin(), grid.end(), x) - grid.begin() - 1;
    }
    size_t high = low + 1;
    double share = (x - grid[low]) / (grid[high] - grid[low]);
    return values[low] + share * (values[high] - values[low]);
}

double Params::upCurrent(int state, double vtune) const
{
    return interpolate(pumpV, pumpUp[state], vtune, pumpStep);
}

double Params::dnCurrent(int state, double vtune) const
{
    return interpolate(pumpV, pumpDn[state], vtune, pumpStep);
}

double Params::netCharge(int state, double vtune) const
{
    return interpolate(qnetV, pumpQnet[state], vtune);
}

double Params::imbalanceAtGrid(int state, double vtune) const
{
    std::vector<double> imbalance;
    for (double v : qnetV) imbalance.push_back(upCurrent(state, v) - dnCurrent(state, v));
    return interpolate(qnetV, imbalance, vtune);
}

double Params::frequency(int band, double vtune) const
{
    return interpolate(oscV, oscF[band], vtune, oscStep);
}

// slope of the segment that holds vtune, or the mean of both sides at a grid point
double Params::frequencySlope(int band, double vtune) const
{
    const auto& f = oscF[band];
    size_t last = oscV.size() - 1;
    auto segment = [&](size_t low) { return (f[low + 1] - f[low]) / (oscV[low + 1] - oscV[low]); };
    if (vtune <= oscV.front()) return segment(0);
    if (vtune >= oscV.back()) return segment(last - 1);
    size_t high = std::upper_bound(oscV.begin(), oscV.end(), vtune) - oscV.begin();
    size_t low = high - 1;
    if (vtune == oscV[low] && low > 0) return 0.5 * (segment(low - 1) + segment(low));
    return segment(low);
}

// Unlisted moves (a reset in mid-hop) take the sum of the single steps between
// the two states, reversed in sign for an upward move.
double Params::stepCharge(int from, int to) const
{
    if (from == to) return 0;
    for (const auto& step : stepCharges) {
        if (step.from == from && step.to == to) return step.charge;
    }
    auto single = [&](int state) {
        for (const auto& step : stepCharges) {
            if (step.from == state && step.to == state - 1) return step.charge;
        }
        throw ParamError("no step_q for " + std::to_string(state) + " -> " + std::to_string(state - 1));
    };
    double sum = 0;
    int high = std::max(from, to);
    int low = std::min(from, to);
    for (int state = high; state > low; --state) sum += single(state);
    return from > to ? sum : -sum;
}

namespace {

struct Line {
    int number;
    std::vector<std::string> fields;
};

double number(const Line& line, size_t index, const std::string& source)
{
    const std::string& text = line.fields.at(index);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) {
        throw ParamError(source + ":" + std::to_string(line.number) + ": '" + text + "' is not a number");
    }
    return value;
}

int index(const Line& line, size_t position, int count, const std::string& source)
{
    double value = number(line, position, source);
    if (value != std::floor(value) || value < 0 || value >= count) {
        throw ParamError(source + ":" + std::to_string(line.number) + ": index '" + line.fields[position] +
                         "' is out of 0.." + std::to_string(count - 1));
    }
    return static_cast<int>(value);
}

}  // namespace

Params parseParams(const std::string& text, const std::string& source)
{
    // expected count of each keyword
    const std::map<std::string, int> expected = {
        {"dipra-params", 1}, {"corner", 1}, {"vdd", 1}, {"fref", 1}, {"cz", 1}, {"cp", 1}, {"ctune", 1},
        {"rz", stateCount}, {"pump_v", 1}, {"pump_up", stateCount}, {"pump_dn", stateCount},
        {"pump_qnet", stateCount}, {"pump_enable", stateCount}, {"step_q", 8}, {"osc_v", 1},
        {"osc_f", bandCount}, {"band_settle", 1}, {"pfd_delay", 1}, {"pfd_reset", 1}, {"div_delay", 1}};
    // keywords that may be left out
    const std::map<std::string, int> optional = {{"qnet_v", 1}, {"pump_share", stateCount}, {"dummy_tau", 1},
                                                  {"pump_gain", stateCount}};

    std::vector<Line> lines;
    std::istringstream input(text);
    std::string raw;
    int lineNumber = 0;
    while (std::getline(input, raw)) {
        ++lineNumber;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream words(raw);
        Line line{lineNumber, {}};
        std::string word;
        while (words >> word) line.fields.push_back(word);
        if (!line.fields.empty()) lines.push_back(line);
    }

    Params params;
    std::map<std::string, int> seen;
    std::set<std::string> keyed;  // keyword and index pairs already given
    std::vector<std::pair<Line, std::string>> tables;  // pump and osc rows, checked once the grids are known

    auto fail = [&](const Line& line, const std::string& why) -> ParamError {
        return ParamError(source + ":" + std::to_string(line.number) + ": " + why);
    };
    auto need = [&](const Line& line, size_t count) {
        if (line.fields.size() != count) {
            throw fail(line, "'" + line.fields[0] + "' takes " + std::to_string(count - 1) + " value(s), found " +
                                 std::to_string(line.fields.size() - 1));
        }
    };
    auto positive = [&](const Line& line, size_t position) {
        double value = number(line, position, source);
        if (value <= 0) throw fail(line, "'" + line.fields[0] + "' must be positive");
        return value;
    };
    auto notNegative = [&](const Line& line, size_t position) {
        double value = number(line, position, source);
        if (value < 0) throw fail(line, "'" + line.fields[0] + "' must not be negative");
        return value;
    };
    auto once = [&](const Line& line, const std::string& key) {
        if (!keyed.insert(key).second) throw fail(line, "'" + key + "' is repeated");
    };
    auto grid = [&](const Line& line) {
        if (line.fields.size() < 3) throw fail(line, "a grid needs at least 2 points");
        std::vector<double> values;
        for (size_t i = 1; i < line.fields.size(); ++i) values.push_back(number(line, i, source));
        for (size_t i = 1; i < values.size(); ++i) {
            if (!(values[i] > values[i - 1])) throw fail(line, "the grid must be ascending");
        }
        return values;
    };

    if (lines.empty()) throw ParamError(source + ": the file is empty");
    if (lines.front().fields[0] != "dipra-params") {
        throw fail(lines.front(), "the first line must be 'dipra-params 1'");
    }

    for (const Line& line : lines) {
        const std::string& key = line.fields[0];
        auto known = expected.find(key);
        auto extra = optional.find(key);
        if (known == expected.end() && extra == optional.end()) throw fail(line, "unknown keyword '" + key + "'");
        int limit = known != expected.end() ? known->second : extra->second;
        if (++seen[key] > limit) throw fail(line, "'" + key + "' is repeated");

        if (key == "dipra-params") {
            need(line, 2);
            if (line.fields[1] != "1") throw fail(line, "format version '" + line.fields[1] + "' is not 1");
        } else if (key == "corner") {
            need(line, 2);
            params.corner = line.fields[1];
        } else if (key == "vdd") {
            need(line, 2);
            params.vdd = positive(line, 1);
        } else if (key == "fref") {
            need(line, 2);
            params.fref = positive(line, 1);
        } else if (key == "cz") {
            need(line, 2);
            params.cz = positive(line, 1);
        } else if (key == "cp") {
            need(line, 2);
            params.cp = positive(line, 1);
        } else if (key == "ctune") {
            need(line, 2);
            params.ctune = notNegative(line, 1);
        } else if (key == "rz") {
            need(line, 3);
            int state = index(line, 1, stateCount, source);
            once(line, "rz " + line.fields[1]);
            params.rz[state] = positive(line, 2);
        } else if (key == "pump_v") {
            params.pumpV = grid(line);
        } else if (key == "osc_v") {
            params.oscV = grid(line);
        } else if (key == "qnet_v") {
            params.qnetV = grid(line);
        } else if (key == "pump_up" || key == "pump_dn" || key == "osc_f" || key == "pump_qnet") {
            tables.push_back({line, key});
        } else if (key == "pump_enable") {
            need(line, 3);
            int state = index(line, 1, stateCount, source);
            once(line, key + " " + line.fields[1]);
            params.pumpEnable[state] = notNegative(line, 2);
        } else if (key == "step_q") {
            need(line, 4);
            int from = index(line, 1, stateCount, source);
            int to = index(line, 2, stateCount, source);
            bool listed = false;
            for (const auto& step : sequencerSteps()) listed = listed || (step.first == from && step.second == to);
            if (!listed) throw fail(line, "step_q " + line.fields[1] + " -> " + line.fields[2] + " is not a sequencer step");
            once(line, "step_q " + line.fields[1] + " " + line.fields[2]);
            params.stepCharges.push_back({from, to, number(line, 3, source)});
        } else if (key == "pump_share") {
            need(line, 4);
            int state = index(line, 1, stateCount, source);
            once(line, key + " " + line.fields[1]);
            params.shareBelow[state] = notNegative(line, 2);
            params.shareAbove[state] = notNegative(line, 3);
        } else if (key == "pump_gain") {
            need(line, 3);
            int state = index(line, 1, stateCount, source);
            once(line, key + " " + line.fields[1]);
            params.pumpGain[state] = positive(line, 2);
        } else if (key == "dummy_tau") {
            need(line, 2);
            params.dummyTau = positive(line, 1);
        } else if (key == "band_settle") {
            need(line, 2);
            params.bandSettle = notNegative(line, 1);
        } else if (key == "pfd_delay") {
            need(line, 2);
            params.pfdDelay = notNegative(line, 1);
        } else if (key == "pfd_reset") {
            need(line, 2);
            params.pfdReset = notNegative(line, 1);
        } else if (key == "div_delay") {
            need(line, 2);
            params.divDelay = notNegative(line, 1);
        }
    }

    // net charge without its own grid is taken at vdd/2
    bool qnetGrid = !params.qnetV.empty();
    if (!qnetGrid) params.qnetV = {params.vdd / 2};

    // table rows against their grids
    for (const auto& [line, key] : tables) {
        bool oscillator = key == "osc_f";
        bool charge = key == "pump_qnet";
        const auto& axis = oscillator ? params.oscV : charge ? params.qnetV : params.pumpV;
        if (axis.empty()) throw fail(line, "'" + key + "' comes without its grid line");
        if (charge && !qnetGrid && line.fields.size() != 3) {
            throw fail(line, "'pump_qnet' takes 2 values without a qnet_v line, found " +
                                 std::to_string(line.fields.size() - 1));
        }
        need(line, axis.size() + 2);
        int which = index(line, 1, oscillator ? bandCount : stateCount, source);
        once(line, key + " " + line.fields[1]);
        std::vector<double> values;
        for (size_t i = 2; i < line.fields.size(); ++i) {
            double value = number(line, i, source);
            if (value < 0 && !charge) throw fail(line, "'" + key + "' values must not be negative");
            values.push_back(value);
        }
        if (key == "pump_up") params.pumpUp[which] = values;
        if (key == "pump_dn") params.pumpDn[which] = values;
        if (key == "osc_f") params.oscF[which] = values;
        if (charge) params.pumpQnet[which] = values;
    }

    // evenly spaced grids are indexed directly
    auto spacing = [](const std::vector<double>& grid) {
        double step = (grid.back() - grid.front()) / double(grid.size() - 1);
        for (size_t i = 1; i < grid.size(); ++i) {
            if (std::fabs(grid[i] - grid[i - 1] - step) > 1e-9 * step) return 0.0;
        }
        return step;
    };
    if (!params.pumpV.empty()) params.pumpStep = spacing(params.pumpV);
    if (!params.oscV.empty()) params.oscStep = spacing(params.oscV);

    // an optional keyword either not at all or as often as the format says
    for (const auto& [key, count] : optional) {
        if (seen[key] != 0 && seen[key] != count) {
            throw ParamError(source + ":" + std::to_string(lineNumber) + ": '" + key + "' appears " +
                             std::to_string(seen[key]) + " time(s), expected " + std::to_string(count));
        }
    }
    if ((seen["pump_share"] != 0) != (seen["dummy_tau"] != 0)) {
        throw ParamError(source + ":" + std::to_string(lineNumber) + ": 'pump_share' and 'dummy_tau' come together");
    }

    // every keyword exactly as often as the format says
    for (const auto& [key, count] : expected) {
        if (seen[key] != count) {
            throw ParamError(source + ":" + std::to_string(lineNumber) + ": '" + key + "' appears " +
                             std::to_string(seen[key]) + " time(s), expected " + std::to_string(count));
        }
    }
    return params;
}

Params loadParams(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw ParamError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parseParams(text.str(), path);
}

}  // namespace dipra
