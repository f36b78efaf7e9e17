#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> splitWords(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool isBlank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

std::string where(const std::string& path, long lineNumber)
{
    return path + ":" + std::to_string(lineNumber);
}

// Parses one row in place. strtod is used directly because lock runs write close to a million rows.
std::vector<double> parseRow(const std::string& line, const std::string& path, long lineNumber)
{
    std::vector<double> fields;
    const char* cursor = line.c_str();
    while (true) {
        while (*cursor && std::isspace(static_cast<unsigned char>(*cursor)))
            ++cursor;
        if (!*cursor)
            break;

        const char* start = cursor;
        while (*cursor && !std::isspace(static_cast<unsigned char>(*cursor)))
            ++cursor;
        std::string token(start, cursor);

        char* stop = nullptr;
        double number = std::strtod(token.c_str(), &stop);
        if (stop == token.c_str() || *stop != '\0' || !std::isfinite(number))
            throw MeasureError(where(path, lineNumber) + ": field '" + token + "' is not a number");
        fields.push_back(number);
    }
    return fields;
}

}  // namespace

const std::vector<double>& Waveforms::signal(const std::string& name) const
{
    auto found = signals.find(name);
    if (found == signals.end())
        throw MeasureError("column '" + name + "' was not read");
    return found->second;
}

Waveforms readTable(const std::string& path, const std::vector<std::string>& wanted)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    std::string line;
    if (!std::getline(file, line) || isBlank(line))
        throw MeasureError(path + ": no header line of vector names");
    std::vector<std::string> names = splitWords(line);
    if (lower(names.front()) != "time")
        throw MeasureError(path + ": first column is '" + names.front() +
                           "', expected 'time' (write with wr_singlescale and wr_vecnames)");

    // column lookup
    std::vector<std::pair<std::string, size_t>> columns;
    for (const std::string& name : wanted) {
        if (std::any_of(columns.begin(), columns.end(), [&](const auto& column) { return column.first == name; }))
            continue;
        std::vector<size_t> matches;
        for (size_t index = 1; index < names.size(); ++index)
            if (lower(names[index]) == lower(name))
                matches.push_back(index);
        if (matches.empty())
            throw MeasureError(path + ": no column '" + name + "' (header: " + line + ")");
        if (matches.size() > 1)
            throw MeasureError(path + ": column '" + name + "' appears more than once");
        columns.emplace_back(name, matches.front());
    }

    // rows
    Waveforms waves;
    long lineNumber = 1;
    while (std::getline(file, line)) {
        ++lineNumber;
        if (isBlank(line))
            continue;

        std::vector<double> fields = parseRow(line, path, lineNumber);
        if (fields.size() != names.size())
            throw MeasureError(where(path, lineNumber) + ": " + std::to_string(fields.size()) +
                               " fields, header has " + std::to_string(names.size()));
        if (!waves.time.empty() && fields.front() <= waves.time.back())
            throw MeasureError(where(path, lineNumber) + ": time does not increase");

        waves.time.push_back(fields.front());
        for (const auto& [name, index] : columns)
            waves.signals[name].push_back(fields[index]);
    }
    if (file.bad())
        throw MeasureError(path + ": read error");
    if (waves.time.size() < 2)
        throw MeasureError(path + ": fewer than two rows of data");
    return waves;
}

std::vector<double> risingEdges(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold)
{
    std::vector<double> edges;
    for (size_t i = 1; i < time.size(); ++i) {
        if (value[i - 1] < threshold && value[i] >= threshold) {
            double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return edges;
}

std::vector<double> phaseEdges(const std::vector<double>& time, const std::vector<double>& phase, long ratio)
{
    std::vector<double> edges;
    for (size_t i = 1; i < time.size(); ++i) {
        double next = std::floor(phase[i - 1] / ratio + 1) * ratio;
        while (phase[i - 1] < next && phase[i] >= next) {
            double fraction = (next - phase[i - 1]) / (phase[i] - phase[i - 1]);
            edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            next += ratio;
        }
    }
    return edges;
}

double valueAt(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (at < time.front() || at > time.back()) {
        std::ostringstream message;
        message << "time " << at << " s lies outside the data (" << time.front() << " to "
                << time.back() << " s)";
        throw MeasureError(message.str());
    }

    size_t upper = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    if (upper == time.size())
        return value.back();
    size_t lowerIndex = upper - 1;
    double fraction = (at - time[lowerIndex]) / (time[upper] - time[lowerIndex]);
    return value[lowerIndex] + fraction * (value[upper] - value[lowerIndex]);
}

double meanOver(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to)
{
    if (!(to > from))
        throw MeasureError("empty averaging span");

    double previousTime = from;
    double previousValue = valueAt(time, value, from);
    double area = 0.0;
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (previousValue + value[i]) * (time[i] - previousTime);
        previousTime = time[i];
        previousValue = value[i];
    }
    area += 0.5 * (previousValue + valueAt(time, value, to)) * (to - previousTime);
    return area / (to - from);
}
