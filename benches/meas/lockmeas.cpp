#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage:\n"
    "  lockmeas settle FILE --ref COL (--fb COL | --fb-phase COL) --n N --fref HZ --vdd V\n"
    "                  [--phase COL] [--from SECONDS] [--last 32] [--threshold V] [--trace FILE]\n"
    "  lockmeas cycles FILE --ref COL --fb COL --osc-p COL --osc-n COL --cz COL --tune COL\n"
    "                  --cz-farad C --cp-farad C --idd COL --n N --fref HZ --vdd V\n"
    "                  [--from SECONDS] [--periods 10] [--threshold V] [--average 2e-9]\n"
    "  lockmeas edges FILE --col COL --vdd V [--from SECONDS] [--count 2] [--threshold V]\n"
    "                 [--edge rising|falling]\n"
    "  lockmeas steps FILE --clock COL --start COL --steps COL,COL,... --vdd V [--threshold V]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        for (int i = 3; i < argc; i += 2) {
            std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || !known.count(key.substr(2)))
                throw UsageError("unknown option '" + key + "'");
            if (i + 1 >= argc)
                throw UsageError("option " + key + " needs a value");
            if (values.count(key.substr(2)))
                throw UsageError("option " + key + " given twice");
            values[key.substr(2)] = argv[i + 1];
        }
    }

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        if (!has(name))
            throw UsageError("option --" + name + " is required");
        return values.at(name);
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char* stop = nullptr;
        double result = std::strtod(value.c_str(), &stop);
        if (value.empty() || *stop != '\0' || !std::isfinite(result))
            throw UsageError("option --" + name + " value '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    double positive(const std::string& name) const
    {
        double result = number(name);
        if (result <= 0)
            throw UsageError("option --" + name + " must be positive");
        return result;
    }

    long count(const std::string& name, long fallback, long minimum) const
    {
        if (!has(name))
            return fallback;
        std::string value = text(name);
        char* stop = nullptr;
        long result = std::strtol(value.c_str(), &stop, 10);
        if (value.empty() || *stop != '\0' || result < minimum)
            throw UsageError("option --" + name + " value '" + value + "' must be a whole number of at least " +
                             std::to_string(minimum));
        return result;
    }

private:
    std::map<std::string, std::string> values;
};

struct Figures {
    std::vector<std::pair<std::string, std::string>> lines;

    void add(const std::string& name, double value, int digits = 6)
    {
        char text[64];
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        lines.emplace_back(name, text);
    }

    void add(const std::string& name, long value) { lines.emplace_back(name, std::to_string(value)); }

    void print() const
    {
        for (const auto& [name, value] : lines)
            std::cout << name << " = " << value << "\n";
    }
};

std::string seconds(double value)
{
    std::ostringstream text;
    text << value << " s";
    return text.str();
}

struct Loop {
    long n;
    double fref;
    double vdd;
    double threshold;
    double from;

    double period() const { return 1.0 / fref; }
};

Loop readLoop(const Options& options)
{
    if (!options.has("n"))
        throw UsageError("option --n is required");
    Loop loop;
    loop.n = options.count("n", 0, 1);
    loop.fref = options.positive("fref");
    loop.vdd = options.positive("vdd");
    loop.threshold = options.number("threshold", loop.vdd / 2);
    loop.from = options.number("from", 0.0);
    return loop;
}

std::vector<double> edgesAfter(const std::vector<double>& edges, double from)
{
    std::vector<double> kept;
    std::copy_if(edges.begin(), edges.end(), std::back_inserter(kept),
                 [from](double t) { return t >= from; });
    return kept;
}

// Ref edges whose half-period window on both sides lies inside the data, so that a fb partner can be decided.
std::vector<double> decidableRefEdges(const std::vector<double>& refEdges, const Waveforms& waves, const Loop& loop)
{
    double half = loop.period() / 2;
    std::vector<double> kept;
    for (double t : refEdges)
        if (t >= loop.from && t - half >= waves.begin() && t + half <= waves.end())
            kept.push_back(t);
    return kept;
}

struct EdgePair {
    double refTime;
    long fbIndex;  // -1 when no fb edge lies within half a period
    double error;  // t_fb - t_ref, positive when fb is late
};

std::vector<EdgePair> pairEdges(const std::vector<double>& refEdges, const std::vector<double>& fbEdges,
                                double halfPeriod)
{
    std::vector<EdgePair> pairs;
    for (double refTime : refEdges) {
        EdgePair pair{refTime, -1, 0.0};
        auto next = std::lower_bound(fbEdges.begin(), fbEdges.end(), refTime);
        long best = -1;
        if (next != fbEdges.end())
            best = next - fbEdges.begin();
        if (next != fbEdges.begin()) {
            long before = (next - fbEdges.begin()) - 1;
            if (best < 0 || refTime - fbEdges[before] < fbEdges[best] - refTime)
                best = before;
        }
        if (best >= 0 && std::fabs(fbEdges[best] - refTime) <= halfPeriod) {
            pair.fbIndex = best;
            pair.error = fbEdges[best] - refTime;
        }
        pairs.push_back(pair);
    }
    return pairs;
}

void requirePaired(const EdgePair& pair)
{
    if (pair.fbIndex < 0)
        throw MeasureError("no fb edge within half a reference period of the ref edge at " + seconds(pair.refTime));
}

void tooFewEdges(const std::string& what, size_t found, long needed, const Loop& loop)
{
    throw MeasureError("too few " + what + ": " + std::to_string(found) + " after " + seconds(loop.from) +
                       ", need " + std::to_string(needed));
}

double frequencyError(double outputFrequency, const Loop& loop)
{
    return std::fabs(outputFrequency / (loop.n * loop.fref) - 1.0) * 1e6;
}

// settle

// One line a paired reference edge: its time and the phase error, for plots.
void writeTrace(const std::string& path, const std::vector<EdgePair>& pairs)
{
    std::ofstream trace(path);
    if (!trace)
        throw MeasureError("cannot write " + path);
    trace << "time_s perr_ps\n";
    char line[64];
    for (const EdgePair& pair : pairs) {
        if (pair.fbIndex < 0)
            continue;
        std::snprintf(line, sizeof line, "%.12g %.6g\n", pair.refTime, pair.error * 1e12);
        trace << line;
    }
    if (!trace)
        throw MeasureError("cannot write " + path);
}

Figures measureSettle(const std::string& path, const Options& options)
{
    Loop loop = readLoop(options);
    long last = options.count("last", 32, 2);
    std::string refName = options.text("ref");
    if (options.has("fb") == options.has("fb-phase"))
        throw UsageError("give exactly one of --fb and --fb-phase");
    bool fbFromPhase = options.has("fb-phase");
    std::string fbName = options.text(fbFromPhase ? "fb-phase" : "fb");
    std::vector<std::string> wanted{refName, fbName};
    if (options.has("phase"))
        wanted.push_back(options.text("phase"));

    Waveforms waves = readTable(path, wanted);
    std::vector<double> refEdges = decidableRefEdges(
        risingEdges(waves.time, waves.signal(refName), loop.threshold), waves, loop);
    // A behavioural divider's edges lie where the oscillator phase passes a multiple of N.
    std::vector<double> fbEdges = fbFromPhase ? phaseEdges(waves.time, waves.signal(fbName), loop.n)
                                              : risingEdges(waves.time, waves.signal(fbName), loop.threshold);
    std::vector<EdgePair> pairs = pairEdges(refEdges, fbEdges, loop.period() / 2);
    if (pairs.size() < static_cast<size_t>(last))
        tooFewEdges("ref edges with a full period of data around them", pairs.size(), last, loop);

    Figures figures;

    // first pair
    auto firstPaired = std::find_if(pairs.begin(), pairs.end(), [](const EdgePair& p) { return p.fbIndex >= 0; });
    if (firstPaired == pairs.end())
        throw MeasureError("no ref edge after " + seconds(loop.from) + " has a fb edge within half a period");
    figures.add("perr_start_ps", std::fabs(firstPaired->error) * 1e12);

    // final window
    std::vector<EdgePair> window(pairs.end() - last, pairs.end());
    for (const EdgePair& pair : window)
        requirePaired(pair);
    auto [lowest, highest] = std::minmax_element(
        window.begin(), window.end(), [](const EdgePair& a, const EdgePair& b) { return a.error < b.error; });
    figures.add("perr_pp_ps", (highest->error - lowest->error) * 1e12);

    // output frequency over the window
    const EdgePair& opening = window.front();
    const EdgePair& closing = window.back();
    double outputFrequency;
    if (options.has("phase")) {
        const std::vector<double>& phase = waves.signal(options.text("phase"));
        outputFrequency =
            (valueAt(waves.time, phase, closing.refTime) - valueAt(waves.time, phase, opening.refTime)) /
            (closing.refTime - opening.refTime);
    } else {
        long fbPeriods = closing.fbIndex - opening.fbIndex;
        double span = fbEdges[closing.fbIndex] - fbEdges[opening.fbIndex];
        if (fbPeriods < 1 || span <= 0)
            throw MeasureError("fb edges in the final window give no period to measure");
        outputFrequency = loop.n * fbPeriods / span;
    }
    figures.add("ferr_ppm", frequencyError(outputFrequency, loop));

    if (options.has("trace"))
        writeTrace(options.text("trace"), pairs);
    return figures;
}

// cycles

long countError(const Waveforms& waves, const Options& options, const Loop& loop, long periods)
{
    const std::vector<double>& plus = waves.signal(options.text("osc-p"));
    const std::vector<double>& minus = waves.signal(options.text("osc-n"));
    std::vector<double> difference(plus.size());
    for (size_t i = 0; i < plus.size(); ++i)
        difference[i] = plus[i] - minus[i];
    std::vector<double> oscEdges = risingEdges(waves.time, difference, 0.0);

    std::vector<double> fbEdges =
        edgesAfter(risingEdges(waves.time, waves.signal(options.text("fb")), loop.threshold), loop.from);
    if (fbEdges.size() < static_cast<size_t>(periods + 1))
        tooFewEdges("fb edges", fbEdges.size(), periods + 1, loop);

    long worst = 0;
    for (long k = 0; k < periods; ++k) {
        auto begin = std::lower_bound(oscEdges.begin(), oscEdges.end(), fbEdges[k]);
        auto end = std::lower_bound(oscEdges.begin(), oscEdges.end(), fbEdges[k + 1]);
        long cycles = end - begin;
        worst = std::max(worst, std::labs(cycles - loop.n));
    }
    return worst;
}

// The filter voltages are means over a short window around each sample time, so
// the oscillator's ripple on vtune (tens of mV at the slow corner) drops out.
double pumpCharge(const Waveforms& waves, const Options& options, double refTime, double halfPeriod)
{
    const std::vector<double>& cz = waves.signal(options.text("cz"));
    const std::vector<double>& tune = waves.signal(options.text("tune"));
    double window = options.number("average", 2e-9);
    if (window <= 0 || window >= halfPeriod)
        throw UsageError("option --average must lie between 0 and half a reference period");
    double before = refTime - halfPeriod;
    double after = refTime + halfPeriod;
    if (before < waves.begin() || after > waves.end())
        throw MeasureError("pump charge at the ref edge at " + seconds(refTime) + " needs data from " +
                           seconds(before) + " to " + seconds(after));
    auto level = [&](const std::vector<double>& value, double at) {
        return meanOver(waves.time, value, std::max(at - window / 2, waves.begin()),
                        std::min(at + window / 2, waves.end()));
    };
    return options.positive("cz-farad") * (level(cz, after) - level(cz, before)) +
           options.positive("cp-farad") * (level(tune, after) - level(tune, before));
}

Figures measureCycles(const std::string& path, const Options& options)
{
    Loop loop = readLoop(options);
    long periods = options.count("periods", 10, 1);
    options.positive("cz-farad");
    options.positive("cp-farad");
    std::vector<std::string> wanted;
    for (const char* name : {"ref", "fb", "osc-p", "osc-n", "cz", "tune", "idd"})
        wanted.push_back(options.text(name));

    Waveforms waves = readTable(path, wanted);
    Figures figures;

    figures.add("count_err", countError(waves, options, loop, periods));

    // pump sign against phase error
    std::vector<double> refEdges =
        edgesAfter(risingEdges(waves.time, waves.signal(options.text("ref")), loop.threshold), loop.from);
    if (refEdges.size() < static_cast<size_t>(periods + 1))
        tooFewEdges("ref edges", refEdges.size(), periods + 1, loop);
    std::vector<double> fbEdges = risingEdges(waves.time, waves.signal(options.text("fb")), loop.threshold);
    std::vector<double> checkedEdges(refEdges.begin(), refEdges.begin() + periods);
    double halfPeriod = loop.period() / 2;
    long signErrors = 0;
    long signChecked = 0;
    for (const EdgePair& pair : pairEdges(checkedEdges, fbEdges, halfPeriod)) {
        requirePaired(pair);
        double charge = pumpCharge(waves, options, pair.refTime, halfPeriod);
        if (std::fabs(pair.error) < 1e-12)
            continue;
        ++signChecked;
        // under 0.01 fC is rounding in the means, and counts as no charge
        if (charge * pair.error <= 0 || std::fabs(charge) < 1e-17)
            ++signErrors;
    }
    figures.add("sign_err", signErrors);
    figures.add("sign_checked", signChecked);

    // supply power
    double current = meanOver(waves.time, waves.signal(options.text("idd")), refEdges.front(), refEdges[periods]);
    figures.add("power_mw", loop.vdd * current * 1e3);
    return figures;
}

// edges

Figures measureEdges(const std::string& path, const Options& options)
{
    std::string column = options.text("col");
    double threshold = options.number("threshold", options.positive("vdd") / 2);
    double from = options.number("from", 0.0);
    long count = options.count("count", 2, 1);
    std::string direction = options.has("edge") ? options.text("edge") : "rising";
    if (direction != "rising" && direction != "falling")
        throw UsageError("option --edge value '" + direction + "' must be rising or falling");

    Waveforms waves = readTable(path, {column});
    std::vector<double> value = waves.signal(column);
    if (direction == "falling") {
        for (double& level : value)
            level = -level;
        threshold = -threshold;
    }
    std::vector<double> edges = edgesAfter(risingEdges(waves.time, value, threshold), from);
    if (edges.size() < static_cast<size_t>(count))
        throw MeasureError("too few " + direction + " edges of " + column + ": " + std::to_string(edges.size()) +
                           " after " + seconds(from) + ", need " + std::to_string(count));

    Figures figures;
    for (long k = 0; k < count; ++k)
        figures.add("edge_" + std::to_string(k + 1) + "_s", edges[k], 12);
    return figures;
}

// steps

std::vector<double> fallingEdges(const std::vector<double>& time, std::vector<double> value, double threshold)
{
    for (double& level : value)
        level = -level;
    return risingEdges(time, value, -threshold);
}

std::vector<std::string> commaList(const std::string& text)
{
    std::vector<std::string> items;
    std::istringstream words(text);
    std::string item;
    while (std::getline(words, item, ','))
        if (!item.empty())
            items.push_back(item);
    if (items.empty())
        throw UsageError("option --steps needs at least one column");
    return items;
}

// Clock cycles from the start signal's first rise to the first fall of each
// step signal, and from each step to the next. The logic moves its outputs
// just after a falling clock edge, so each interval holds a whole number of
// falling clock edges.
Figures measureSteps(const std::string& path, const Options& options)
{
    double threshold = options.number("threshold", options.positive("vdd") / 2);
    std::string clockName = options.text("clock");
    std::string startName = options.text("start");
    std::vector<std::string> stepNames = commaList(options.text("steps"));
    std::vector<std::string> wanted{clockName, startName};
    wanted.insert(wanted.end(), stepNames.begin(), stepNames.end());

    Waveforms waves = readTable(path, wanted);
    std::vector<double> clockFalls = fallingEdges(waves.time, waves.signal(clockName), threshold);
    std::vector<double> starts = risingEdges(waves.time, waves.signal(startName), threshold);
    if (starts.empty())
        throw MeasureError(startName + " never rises");

    Figures figures;
    double previous = starts.front();
    for (size_t k = 0; k < stepNames.size(); ++k) {
        std::vector<double> falls = edgesAfter(fallingEdges(waves.time, waves.signal(stepNames[k]), threshold), previous);
        if (falls.empty())
            throw MeasureError(stepNames[k] + " never falls after " + seconds(previous));
        double step = falls.front();
        long cycles = std::count_if(clockFalls.begin(), clockFalls.end(),
                                    [previous, step](double t) { return t > previous && t < step; });
        if (cycles < 1)
            throw MeasureError(stepNames[k] + " falls within the clock cycle of the step before it");
        figures.add("step_" + std::to_string(k + 1) + "_cycles", cycles);
        previous = step;
    }
    return figures;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    std::string path = argv[2];

    try {
        Figures figures;
        if (command == "settle") {
            Options options(argc, argv,
                            {"ref", "fb", "fb-phase", "n", "fref", "vdd", "phase", "from", "last", "threshold", "trace"});
            figures = measureSettle(path, options);
        } else if (command == "cycles") {
            Options options(argc, argv,
                            {"ref", "fb", "osc-p", "osc-n", "cz", "tune", "cz-farad", "cp-farad", "idd", "n", "fref",
                             "vdd", "from", "periods", "threshold", "average"});
            figures = measureCycles(path, options);
        } else if (command == "edges") {
            Options options(argc, argv, {"col", "vdd", "from", "count", "threshold", "edge"});
            figures = measureEdges(path, options);
        } else if (command == "steps") {
            Options options(argc, argv, {"clock", "start", "steps", "vdd", "threshold"});
            figures = measureSteps(path, options);
        } else {
            throw UsageError("unknown command '" + command + "'");
        }
        figures.print();
        return 0;
    } catch (const UsageError& error) {
        std::cerr << "lockmeas: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "lockmeas: " << error.what() << "\n";
        return 1;
    }
}
