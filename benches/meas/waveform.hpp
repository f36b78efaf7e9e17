#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Waveforms {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> signals;

    const std::vector<double>& signal(const std::string& name) const;
    double begin() const { return time.front(); }
    double end() const { return time.back(); }
};

// Reads an ngspice wrdata table (wr_singlescale, wr_vecnames) and keeps the named columns.
Waveforms readTable(const std::string& path, const std::vector<std::string>& wanted);

std::vector<double> risingEdges(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold);

// Times where an accumulated phase (in cycles) passes each whole multiple of the divide ratio.
std::vector<double> phaseEdges(const std::vector<double>& time, const std::vector<double>& phase, long ratio);

double valueAt(const std::vector<double>& time, const std::vector<double>& value, double at);

double meanOver(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to);
