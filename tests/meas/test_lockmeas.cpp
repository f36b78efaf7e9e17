#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

namespace {

const double pi = std::acos(-1.0);
const double period = 10e-9;
const double fref = 100e6;
const double vdd = 1.2;
const long divider = 30;
const double step = 10e-12;
const double slew = 50e-12;
const double firstRefEdge = 5.003e-9;  // off the sample grid on purpose

std::string binary;
std::string folder;
int passed = 0;
int failed = 0;

// running the binary

struct Run {
    int status = -1;
    std::string errors;
    std::map<std::string, double> figures;
    std::vector<std::string> badLines;
    std::string output;
};

std::string quoted(const std::string& text)
{
    return "'" + text + "'";
}

Run runMeas(const std::string& arguments)
{
    Run run;
    std::string errorPath = folder + "/stderr.txt";
    std::string command = quoted(binary) + " " + arguments + " 2>" + quoted(errorPath);
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return run;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        run.output += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream errorFile(errorPath);
    std::stringstream errorText;
    errorText << errorFile.rdbuf();
    run.errors = errorText.str();

    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals, value, extra;
        char* stop = nullptr;
        if (!(words >> name >> equals >> value) || equals != "=" || (words >> extra)) {
            run.badLines.push_back(line);
            continue;
        }
        double number = std::strtod(value.c_str(), &stop);
        if (*stop != '\0')
            run.badLines.push_back(line);
        else
            run.figures[name] = number;
    }
    return run;
}

// checking

void report(const std::string& name, bool ok, const std::string& detail)
{
    if (ok) {
        ++passed;
        std::cout << "pass  " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL  " << name << ": " << detail << "\n";
    }
}

void expectFigures(const std::string& name, const std::string& arguments,
                   const std::map<std::string, std::pair<double, double>>& expected,
                   const std::set<std::string>& allNames)
{
    Run run = runMeas(arguments);
    std::ostringstream detail;
    bool ok = run.status == 0 && run.badLines.empty();
    if (run.status != 0)
        detail << "exit " << run.status << " " << run.errors;
    for (const std::string& line : run.badLines)
        detail << "unparsed line '" << line << "' ";

    std::set<std::string> printed;
    for (const auto& [figure, value] : run.figures)
        printed.insert(figure);
    if (run.status == 0 && printed != allNames) {
        ok = false;
        detail << "printed names differ from the expected set ";
    }
    for (const auto& [figure, target] : expected) {
        auto found = run.figures.find(figure);
        if (found == run.figures.end()) {
            ok = false;
            detail << figure << " missing ";
        } else if (std::fabs(found->second - target.first) > target.second) {
            ok = false;
            detail << figure << " = " << found->second << " (want " << target.first << " +- " << target.second
                   << ") ";
        }
    }
    report(name, ok, detail.str());
}

void expectFailure(const std::string& name, const std::string& arguments)
{
    Run run = runMeas(arguments);
    std::ostringstream detail;
    bool ok = run.status > 0 && run.output.empty() && !run.errors.empty();
    if (!ok)
        detail << "exit " << run.status << ", stdout '" << run.output << "', stderr '" << run.errors << "'";
    std::string firstError = run.errors.substr(0, run.errors.find('\n'));
    report(name + " [" + firstError + "]", ok, detail.str());
}

// synthetic waveforms

double clockLevel(const std::vector<double>& risingCenters, double highTime, double t)
{
    auto next = std::upper_bound(risingCenters.begin(), risingCenters.end(), t + slew / 2);
    if (next == risingCenters.begin())
        return 0.0;
    double rise = *(next - 1);
    double fall = rise + highTime;
    auto ramp = [](double x) { return std::clamp(x / slew + 0.5, 0.0, 1.0); };
    return vdd * (ramp(t - rise) - ramp(t - fall));
}

struct Column {
    std::string name;
    std::function<double(double)> value;
};

double uniformStep(double)
{
    return step;
}

std::string writeTable(const std::string& fileName, const std::vector<Column>& columns, double end,
                       const std::function<double(double)>& stepAt = uniformStep)
{
    std::string path = folder + "/" + fileName;
    FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time");
    for (const Column& column : columns)
        std::fprintf(file, "  %s", column.name.c_str());
    std::fprintf(file, "\n");
    for (double t = 0; t <= end; t += stepAt(t)) {
        std::fprintf(file, " %.12e", t);
        for (const Column& column : columns)
            std::fprintf(file, "  %.12e", column.value(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

std::vector<double> refEdges(size_t count)
{
    std::vector<double> edges;
    for (size_t k = 0; k < count; ++k)
        edges.push_back(firstRefEdge + k * period);
    return edges;
}

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& errors)
{
    std::vector<double> result;
    for (size_t k = 0; k < edges.size(); ++k)
        result.push_back(edges[k] + errors[k]);
    return result;
}

std::vector<Column> clockColumns(const std::vector<double>& ref, const std::vector<double>& fb)
{
    // fb runs at 40 % duty so that a falling-edge mistake shows as a 1 ns error
    return {{"v(ref)", [ref](double t) { return clockLevel(ref, period / 2, t); }},
            {"v(fb)", [fb](double t) { return clockLevel(fb, 0.4 * period, t); }}};
}

std::string settleFile(const std::string& fileName, const std::vector<double>& errorsPs)
{
    std::vector<double> errors;
    for (double e : errorsPs)
        errors.push_back(e * 1e-12);
    std::vector<double> ref = refEdges(errors.size());
    return writeTable(fileName, clockColumns(ref, shifted(ref, errors)), ref.back() + 0.8 * period);
}

std::string settleArguments(const std::string& path, const std::string& extra = "")
{
    return "settle " + quoted(path) + " --ref 'v(ref)' --fb 'v(fb)' --n 30 --fref 1e8 --vdd 1.2" + extra;
}

const std::set<std::string> settleNames{"perr_start_ps", "perr_pp_ps", "ferr_ppm"};
const std::set<std::string> cycleNames{"count_err", "sign_err", "sign_checked", "power_mw"};

struct CycleRun {
    size_t periods = 13;
    std::vector<double> errorsPs;
    std::vector<long> counts;
    std::vector<double> czStepMv;
    std::vector<double> tuneStepMv;
    std::function<double(double)> supply = [](double) { return 10e-3; };
};

CycleRun lockedRun()
{
    CycleRun run;
    run.errorsPs.assign(run.periods, 137.0);
    run.counts.assign(run.periods, divider);
    run.czStepMv.assign(run.periods, 2.0);
    run.tuneStepMv.assign(run.periods, 0.0);
    return run;
}

// Steps of the filter voltages rise over the first nanosecond after each ref edge.
std::function<double(double)> filterVoltage(const std::vector<double>& ref, const std::vector<double>& stepsMv)
{
    return [ref, stepsMv](double t) {
        double v = 0.6;
        for (size_t k = 0; k < ref.size(); ++k)
            v += stepsMv[k] * 1e-3 * std::clamp((t - ref[k]) / 1e-9, 0.0, 1.0);
        return v;
    };
}

// Oscillator phase in cycles, linear within each fb period; the quarter-cycle offset keeps zero crossings off the fb edges.
std::function<double(double)> oscillatorPhase(const std::vector<double>& fb, const std::vector<long>& counts)
{
    return [fb, counts](double t) {
        double phase = 0.25;
        for (size_t k = 0; k + 1 < fb.size(); ++k) {
            double span = fb[k + 1] - fb[k];
            phase += counts[k] * std::clamp((t - fb[k]) / span, 0.0, 1.0);
        }
        if (t < fb.front())
            phase += counts.front() * (t - fb.front()) / period;
        return phase;
    };
}

std::string cycleFile(const std::string& fileName, const CycleRun& run,
                      const std::function<double(double)>& stepAt = uniformStep)
{
    std::vector<double> errors;
    for (double e : run.errorsPs)
        errors.push_back(e * 1e-12);
    std::vector<double> ref = refEdges(run.periods);
    std::vector<double> fb = shifted(ref, errors);
    auto phase = oscillatorPhase(fb, run.counts);

    std::vector<Column> columns = clockColumns(ref, fb);
    columns.push_back({"v(tp)", [phase](double t) { return 0.9 + 0.2 * std::sin(2 * pi * phase(t)); }});
    columns.push_back({"v(tn)", [phase](double t) { return 0.9 - 0.2 * std::sin(2 * pi * phase(t)); }});
    columns.push_back({"v(cz)", filterVoltage(ref, run.czStepMv)});
    columns.push_back({"v(vtune)", filterVoltage(ref, run.tuneStepMv)});
    columns.push_back({"i(vdd)", run.supply});
    return writeTable(fileName, columns, fb.back() - 0.5e-9, stepAt);
}

std::string cycleArguments(const std::string& path, const std::string& extra = "",
                           const std::string& czFarad = "25e-12", const std::string& idd = "i(vdd)")
{
    return "cycles " + quoted(path) +
           " --ref 'v(ref)' --fb 'v(fb)' --osc-p 'v(tp)' --osc-n 'v(tn)' --cz 'v(cz)' --tune 'v(vtune)'"
           " --cz-farad " + czFarad + " --cp-farad 1e-12 --idd " + quoted(idd) + " --n 30 --fref 1e8 --vdd 1.2" +
           extra;
}

std::string garbled(const std::string& source, const std::string& fileName,
                    const std::function<void(std::vector<std::string>&)>& change)
{
    std::ifstream input(source);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    change(lines);
    std::string path = folder + "/" + fileName;
    std::ofstream output(path);
    for (const std::string& text : lines)
        output << text << "\n";
    return path;
}

std::string replaceField(const std::string& line, size_t field, const std::string& text)
{
    std::istringstream words(line);
    std::vector<std::string> fields;
    std::string word;
    while (words >> word)
        fields.push_back(word);
    fields[field] = text;
    std::string result;
    for (const std::string& value : fields)
        result += " " + value;
    return result;
}

// settle cases

void settleCases()
{
    std::vector<double> late(40, 137.0);
    expectFigures("settle fb 137 ps late", settleArguments(settleFile("late.txt", late)),
                  {{"perr_start_ps", {137, 0.5}}, {"perr_pp_ps", {0, 0.5}}, {"ferr_ppm", {0, 0.5}}}, settleNames);

    std::vector<double> early(40, -137.0);
    expectFigures("settle fb 137 ps early", settleArguments(settleFile("early.txt", early)),
                  {{"perr_start_ps", {137, 0.5}}, {"perr_pp_ps", {0, 0.5}}}, settleNames);

    // no fb edge near the first three ref edges
    std::vector<double> ref = refEdges(40);
    std::vector<double> fb = shifted(ref, std::vector<double>(40, 240e-12));
    fb.erase(fb.begin(), fb.begin() + 3);
    expectFigures("settle start skips ref edges without fb",
                  settleArguments(writeTable("latefb.txt", clockColumns(ref, fb), ref.back() + 0.8 * period)),
                  {{"perr_start_ps", {240, 0.5}}}, settleNames);

    std::vector<double> decaying(40, 20.0);
    for (size_t k = 0; k < 8; ++k)
        decaying[k] = 1000.0 - 100.0 * k;
    std::string decayingPath = settleFile("decaying.txt", decaying);
    expectFigures("settle start is the first pair", settleArguments(decayingPath),
                  {{"perr_start_ps", {1000, 0.5}}}, settleNames);
    expectFigures("settle start after --from", settleArguments(decayingPath, " --from 24e-9"),
                  {{"perr_start_ps", {800, 0.5}}}, settleNames);

    // window is the last 32 of 40 edges; edge 7 sits just outside it
    for (double extreme : {80.0, -80.0}) {
        for (size_t position : {size_t{8}, size_t{39}}) {
            std::vector<double> errors(40, 20.0);
            errors[7] = 900.0;
            errors[20] = 30.0;
            errors[position] = 20.0 + extreme;
            double expected = extreme > 0 ? 80.0 : 90.0;
            std::string label = std::string("settle perr_pp ") + (extreme > 0 ? "high" : "low") + " extreme " +
                                (position == 8 ? "first" : "last");
            expectFigures(label, settleArguments(settleFile("pp.txt", errors)),
                          {{"perr_pp_ps", {expected, 0.5}}}, settleNames);
        }
    }
    std::vector<double> shortWindow(40, 20.0);
    shortWindow[31] = 70.0;
    shortWindow[32] = 5.0;
    expectFigures("settle perr_pp with --last 8", settleArguments(settleFile("pp8.txt", shortWindow), " --last 8"),
                  {{"perr_pp_ps", {15, 0.5}}}, settleNames);

    // frequency from the oscillator phase, 1000 ppm off before the window
    for (double ppm : {25.0, -25.0}) {
        std::vector<double> ref = refEdges(40);
        std::vector<Column> columns = clockColumns(ref, shifted(ref, std::vector<double>(40, 50e-12)));
        double windowStart = ref[8];
        columns.push_back({"phase", [ppm, windowStart](double t) {
                               double nominal = divider * fref;
                               double early = std::min(t, windowStart);
                               return nominal * (1 + 1000e-6) * early + nominal * (1 + ppm * 1e-6) * (t - early);
                           }});
        std::string path = writeTable("phase.txt", columns, ref.back() + 0.8 * period);
        expectFigures(std::string("settle ferr from phase ") + (ppm > 0 ? "25 ppm fast" : "25 ppm slow"),
                      settleArguments(path, " --phase phase"), {{"ferr_ppm", {25, 0.5}}}, settleNames);
    }

    // frequency from fb edges, 25 ppm fast
    fb.clear();
    for (size_t k = 0; k < ref.size(); ++k)
        fb.push_back(firstRefEdge + 100e-12 + k * period / (1 + 25e-6));
    std::string fastPath = writeTable("fast.txt", clockColumns(ref, fb), ref.back() + 0.8 * period);
    double drift = 31 * period * (1 - 1 / (1 + 25e-6)) * 1e12;
    expectFigures("settle ferr from fb 25 ppm fast", settleArguments(fastPath),
                  {{"ferr_ppm", {25, 0.5}}, {"perr_pp_ps", {drift, 0.5}}}, settleNames);
}

// cycles cases

void cycleCases()
{
    CycleRun locked = lockedRun();
    expectFigures("cycles 30 per fb period, N 30", cycleArguments(cycleFile("c30.txt", locked)),
                  {{"count_err", {0, 0}}}, cycleNames);

    CycleRun fast = lockedRun();
    fast.counts.assign(fast.periods, 31);
    expectFigures("cycles 31 per fb period, N 30", cycleArguments(cycleFile("c31.txt", fast)),
                  {{"count_err", {1, 0}}}, cycleNames);

    // period 10 lies past --periods 10 and must not count
    std::vector<long> spread{33, 31, 30, 29, 30, 30, 31, 28, 30, 30};
    for (bool reversed : {false, true}) {
        CycleRun run = lockedRun();
        std::vector<long> counts = spread;
        if (reversed)
            std::reverse(counts.begin(), counts.end());
        std::copy(counts.begin(), counts.end(), run.counts.begin());
        run.counts[10] = 40;
        expectFigures(std::string("cycles count_err worst ") + (reversed ? "last" : "first"),
                      cycleArguments(cycleFile("spread.txt", run)), {{"count_err", {3, 0}}}, cycleNames);
    }

    CycleRun slow = lockedRun();
    slow.counts[0] = 40;
    slow.counts[4] = 27;
    slow.counts[10] = 31;
    expectFigures("cycles count_err after --from", cycleArguments(cycleFile("from.txt", slow), " --from 8e-9"),
                  {{"count_err", {3, 0}}}, cycleNames);

    // charge opposes in periods 3 and 7; period 5 only passes with Cz and Cp the right way round
    CycleRun opposing = lockedRun();
    opposing.czStepMv[3] = 0.0;
    opposing.czStepMv[7] = -2.0;
    opposing.czStepMv[5] = 1.0;
    opposing.tuneStepMv[5] = -10.0;
    opposing.czStepMv[10] = -2.0;
    expectFigures("cycles sign_err fb late, periods 3 and 7 oppose",
                  cycleArguments(cycleFile("sign.txt", opposing)),
                  {{"sign_err", {2, 0}}, {"sign_checked", {10, 0}}}, cycleNames);

    CycleRun mirror = opposing;
    mirror.errorsPs.assign(mirror.periods, -137.0);
    for (size_t k = 0; k < mirror.periods; ++k) {
        mirror.czStepMv[k] = -opposing.czStepMv[k];
        mirror.tuneStepMv[k] = -opposing.tuneStepMv[k];
    }
    expectFigures("cycles sign_err mirror, fb early", cycleArguments(cycleFile("mirror.txt", mirror)),
                  {{"sign_err", {2, 0}}, {"sign_checked", {10, 0}}}, cycleNames);

    CycleRun wrongWay = opposing;
    wrongWay.errorsPs.assign(wrongWay.periods, -137.0);
    expectFigures("cycles sign_err fb early with raising charge", cycleArguments(cycleFile("wrong.txt", wrongWay)),
                  {{"sign_err", {9, 0}}, {"sign_checked", {10, 0}}}, cycleNames);

    CycleRun small = lockedRun();
    small.errorsPs[1] = 0.5;
    small.errorsPs[4] = -0.5;
    small.czStepMv[1] = -2.0;
    expectFigures("cycles sign_checked skips errors under 1 ps", cycleArguments(cycleFile("small.txt", small)),
                  {{"sign_err", {0, 0}}, {"sign_checked", {8, 0}}}, cycleNames);

    // 40 mV of 3.07 GHz ripple on vtune, against 2 mV a period on cz; sampled
    // without the mean it flips the sign of several periods
    {
        CycleRun rippled = lockedRun();
        std::vector<double> ref = refEdges(rippled.periods);
        auto steps = filterVoltage(ref, rippled.tuneStepMv);
        std::string path = cycleFile("ripple.txt", rippled);
        std::string withRipple = garbled(path, "ripple2.txt", [steps](std::vector<std::string>& lines) {
            for (size_t i = 1; i < lines.size(); ++i) {
                std::istringstream words(lines[i]);
                double time = 0;
                words >> time;
                char value[32];
                std::snprintf(value, sizeof value, "%.12e", steps(time) + 0.04 * std::sin(2 * pi * 3.07e9 * time));
                lines[i] = replaceField(lines[i], 6, value);
            }
        });
        expectFigures("cycles sign_err with oscillator ripple on vtune", cycleArguments(withRipple, "", "25e-12"),
                      {{"sign_err", {0, 0}}}, cycleNames);
        expectFigures("cycles sign_err with ripple, no mean", cycleArguments(withRipple, " --average 1e-12", "25e-12"),
                      {{"sign_err", {3, 3}}}, cycleNames);
    }

    expectFigures("cycles power 10 mA at 1.2 V", cycleArguments(cycleFile("power.txt", locked)),
                  {{"power_mw", {12, 0.01}}}, cycleNames);

    // 5.5 mA plus a half-period pulse of 2 mA times the period index, with 100 mA outside the 10 measured periods
    CycleRun pulsed = lockedRun();
    std::vector<double> ref = refEdges(pulsed.periods);
    pulsed.supply = [ref](double t) {
        auto ramp = [](double x) { return std::clamp(x / 100e-12 + 0.5, 0.0, 1.0); };
        double current = 5.5e-3;
        for (size_t k = 0; k < ref.size(); ++k)
            current += 2e-3 * k * (ramp(t - ref[k] - 1e-9) - ramp(t - ref[k] - 6e-9));
        current += 100e-3 * (1 - ramp(t - ref[0] + 1e-9)) + 100e-3 * ramp(t - ref[10] - 1e-9);
        return current;
    };
    expectFigures("cycles power over 10 periods", cycleArguments(cycleFile("pulsed.txt", pulsed)),
                  {{"power_mw", {12, 0.01}}}, cycleNames);

    // samples 2 ps apart during the pulses and 25 ps apart between them, as a simulator's own steps would be
    auto uneven = [ref](double t) {
        double phase = std::fmod(t - ref[0] + 10 * period, period);
        return phase > 0.9e-9 && phase < 6.1e-9 ? 2e-12 : 25e-12;
    };
    expectFigures("cycles power time-weighted over uneven steps",
                  cycleArguments(cycleFile("uneven.txt", pulsed, uneven)), {{"power_mw", {12, 0.01}}}, cycleNames);
}

// failure cases

void failureCases()
{
    std::string good = settleFile("good.txt", std::vector<double>(40, 137.0));
    std::string shortRun = settleFile("short.txt", std::vector<double>(20, 137.0));
    std::string cycles = cycleFile("cycles.txt", lockedRun());

    expectFailure("missing file", settleArguments(folder + "/absent.txt"));
    expectFailure("missing column", "settle " + quoted(good) + " --ref 'v(ref)' --fb 'v(nothing)' --n 30 --fref 1e8 --vdd 1.2");
    expectFailure("missing phase column", settleArguments(good, " --phase phase"));
    expectFailure("non-numeric field", settleArguments(garbled(good, "alpha.txt", [](std::vector<std::string>& lines) {
        lines[500] = replaceField(lines[500], 1, "1.2e-0x");
    })));
    expectFailure("nan field", settleArguments(garbled(good, "nan.txt", [](std::vector<std::string>& lines) {
        lines[500] = replaceField(lines[500], 2, "nan");
    })));
    expectFailure("short row", settleArguments(garbled(good, "shortrow.txt", [](std::vector<std::string>& lines) {
        lines[700] = lines[700].substr(0, lines[700].rfind(' '));
    })));
    expectFailure("long row", settleArguments(garbled(good, "longrow.txt", [](std::vector<std::string>& lines) {
        lines[700] += " 0.0";
    })));
    expectFailure("repeated time", settleArguments(garbled(good, "repeat.txt", [](std::vector<std::string>& lines) {
        lines.insert(lines.begin() + 900, lines[900]);
    })));
    expectFailure("header only", settleArguments(garbled(good, "header.txt", [](std::vector<std::string>& lines) {
        lines.resize(1);
    })));
    expectFailure("empty file", settleArguments(garbled(good, "empty.txt", [](std::vector<std::string>& lines) {
        lines.clear();
    })));
    expectFailure("first column not time", settleArguments(garbled(good, "notime.txt", [](std::vector<std::string>& lines) {
        lines[0] = replaceField(lines[0], 0, "index");
    })));
    expectFailure("too few ref edges for --last 32", settleArguments(shortRun));
    expectFailure("fb stops in the final window",
                  settleArguments(garbled(good, "stopped.txt", [](std::vector<std::string>& lines) {
                      for (size_t i = 35000; i < lines.size(); ++i)
                          lines[i] = replaceField(lines[i], 2, "0.0");
                  })));
    expectFailure("too few fb periods for --periods 20", cycleArguments(cycles, " --periods 20"));
    expectFailure("cycles missing idd column", cycleArguments(cycles, "", "25e-12", "i(vccq)"));
    expectFailure("cycles fb missing at a checked ref edge",
                  cycleArguments(garbled(cycles, "nofb.txt", [](std::vector<std::string>& lines) {
                      for (size_t i = 3000; i < 4500; ++i)
                          lines[i] = replaceField(lines[i], 2, "0.0");
                  })));
    expectFailure("missing --fref", "settle " + quoted(good) + " --ref 'v(ref)' --fb 'v(fb)' --n 30 --vdd 1.2");
    expectFailure("garbled --n", "settle " + quoted(good) + " --ref 'v(ref)' --fb 'v(fb)' --n 30x --fref 1e8 --vdd 1.2");
    expectFailure("garbled --last", settleArguments(good, " --last 30x"));
    expectFailure("unknown option", settleArguments(good, " --window 5"));
    expectFailure("unknown command", "lock " + quoted(good));
    expectFailure("zero --cz-farad", cycleArguments(cycles, "", "0"));
}

// settle with fb taken from the oscillator phase

void phaseEdgeCases()
{
    std::vector<double> ref = refEdges(40);
    for (double late : {3000e-12, -3000e-12}) {
        std::vector<Column> columns = clockColumns(ref, ref);
        columns.push_back({"phase", [late](double t) { return divider * fref * (t - firstRefEdge - late) + 300; }});
        std::string path = writeTable("fbphase.txt", columns, ref.back() + 0.8 * period);
        expectFigures(std::string("settle --fb-phase 3 ns ") + (late > 0 ? "late" : "early"),
                      "settle " + quoted(path) + " --ref 'v(ref)' --fb-phase phase --phase phase --n 30 --fref 1e8 --vdd 1.2",
                      {{"perr_start_ps", {3000, 0.5}}, {"perr_pp_ps", {0, 0.5}}, {"ferr_ppm", {0, 0.5}}}, settleNames);
    }

    // 25 ppm fast: the error falls by the drift over the window
    std::vector<Column> columns = clockColumns(ref, ref);
    columns.push_back({"phase", [](double t) { return divider * fref * (1 + 25e-6) * (t - firstRefEdge - 200e-12) + 300; }});
    std::string path = writeTable("fbphasefast.txt", columns, ref.back() + 0.8 * period);
    double drift = 31 * period * 25e-6 / (1 + 25e-6) * 1e12;
    expectFigures("settle --fb-phase 25 ppm fast", "settle " + quoted(path) + " --ref 'v(ref)' --fb-phase phase --n 30 --fref 1e8 --vdd 1.2",
                  {{"perr_pp_ps", {drift, 0.5}}, {"ferr_ppm", {25, 0.5}}}, settleNames);

    // trace: one line a ref edge, fb 137 ps late
    std::vector<double> late(40, 137.0);
    std::string tracePath = folder + "/trace.txt";
    Run traced = runMeas(settleArguments(settleFile("traced.txt", late), " --trace " + quoted(tracePath)));
    std::ifstream trace(tracePath);
    std::string header, line;
    std::getline(trace, header);
    long lines = 0, good = 0;
    while (std::getline(trace, line)) {
        double time = 0, error = 0;
        std::istringstream words(line);
        ++lines;
        if ((words >> time >> error) && std::fabs(error - 137.0) < 0.5)
            ++good;
    }
    report("settle --trace writes each pair's error", traced.status == 0 && header == "time_s perr_ps" && lines >= 38 &&
                                                           good == lines,
           "exit " + std::to_string(traced.status) + ", " + std::to_string(good) + " of " + std::to_string(lines));
    expectFailure("settle --trace into a missing folder",
                  settleArguments(settleFile("traced.txt", late), " --trace " + quoted(folder + "/no/such/trace.txt")));

    expectFailure("settle with --fb and --fb-phase",
                  "settle " + quoted(path) + " --ref 'v(ref)' --fb 'v(fb)' --fb-phase phase --n 30 --fref 1e8 --vdd 1.2");
    expectFailure("settle with neither --fb nor --fb-phase",
                  "settle " + quoted(path) + " --ref 'v(ref)' --n 30 --fref 1e8 --vdd 1.2");
}

// edges cases

void edgeCases()
{
    std::vector<double> ref = refEdges(6);
    std::vector<double> fb = shifted(ref, std::vector<double>(6, 137e-12));
    std::string path = writeTable("edges.txt", clockColumns(ref, fb), ref.back() + 0.8 * period);
    std::set<std::string> names{"edge_1_s", "edge_2_s"};
    expectFigures("edges of fb after --from", "edges " + quoted(path) + " --col 'v(fb)' --vdd 1.2 --from 20e-9",
                  {{"edge_1_s", {ref[2] + 137e-12, 0.5e-12}}, {"edge_2_s", {ref[3] + 137e-12, 0.5e-12}}}, names);
    expectFigures("edges of ref, not fb", "edges " + quoted(path) + " --col 'v(ref)' --vdd 1.2",
                  {{"edge_1_s", {ref[0], 0.5e-12}}, {"edge_2_s", {ref[1], 0.5e-12}}}, names);
    expectFigures("falling edges of fb, 4 ns after the rising ones",
                  "edges " + quoted(path) + " --col 'v(fb)' --vdd 1.2 --from 20e-9 --edge falling",
                  {{"edge_1_s", {ref[2] + 137e-12 + 0.4 * period, 0.5e-12}},
                   {"edge_2_s", {ref[3] + 137e-12 + 0.4 * period, 0.5e-12}}}, names);
    expectFigures("rising edges asked by name", "edges " + quoted(path) + " --col 'v(fb)' --vdd 1.2 --from 20e-9 --edge rising",
                  {{"edge_1_s", {ref[2] + 137e-12, 0.5e-12}}, {"edge_2_s", {ref[3] + 137e-12, 0.5e-12}}}, names);
    expectFailure("edges with a garbled --edge", "edges " + quoted(path) + " --col 'v(fb)' --vdd 1.2 --edge down");
    expectFailure("edges too few", "edges " + quoted(path) + " --col 'v(fb)' --vdd 1.2 --from 20e-9 --count 9");
    expectFailure("edges missing column", "edges " + quoted(path) + " --col 'v(x)' --vdd 1.2");
    expectFailure("edges missing --col", "edges " + quoted(path) + " --vdd 1.2");
}

// steps cases

// A logic output that is high from 0.2 ns and falls 0.3 ns after the falling
// clock edge that ends cycle CYCLE, or rises there when RISING is set.
std::function<double(double)> logicOutput(const std::vector<double>& clock, long cycle, bool rising)
{
    double edge = clock[cycle] + 0.4 * period + 0.3e-9;
    return [edge, rising](double t) {
        double ramp = std::clamp((t - edge) / slew + 0.5, 0.0, 1.0);
        double start = std::clamp((t - 0.2e-9) / slew, 0.0, 1.0);
        return rising ? vdd * ramp : vdd * start * (1.0 - ramp);
    };
}

void stepCases()
{
    std::vector<double> clock = refEdges(60);
    double end = clock.back() + 0.8 * period;
    std::vector<Column> columns{{"v(fb)", [clock](double t) { return clockLevel(clock, 0.4 * period, t); }},
                                {"v(en_cp)", logicOutput(clock, 3, true)},
                                {"v(bw3)", logicOutput(clock, 3 + 20, false)},
                                {"v(bw2)", logicOutput(clock, 3 + 20 + 6, false)},
                                {"v(bw1)", logicOutput(clock, 3 + 20 + 6 + 11, false)},
                                {"v(late)", logicOutput(clock, 70, false)},
                                {"v(idle)", [](double) { return 0.0; }}};
    std::string path = writeTable("steps.txt", columns, end);
    std::string base = "steps " + quoted(path) + " --clock 'v(fb)' --start 'v(en_cp)' --vdd 1.2";
    std::set<std::string> names{"step_1_cycles", "step_2_cycles", "step_3_cycles"};
    expectFigures("steps of 20, 6 and 11 cycles", base + " --steps 'v(bw3),v(bw2),v(bw1)'",
                  {{"step_1_cycles", {20, 0}}, {"step_2_cycles", {6, 0}}, {"step_3_cycles", {11, 0}}}, names);
    expectFigures("one step of 37 cycles", base + " --steps 'v(bw1)'", {{"step_1_cycles", {37, 0}}},
                  {"step_1_cycles"});
    expectFailure("steps in the wrong order", base + " --steps 'v(bw2),v(bw3),v(bw1)'");
    expectFailure("a step that never falls", base + " --steps 'v(bw3),v(late)'");
    expectFailure("a start that never rises",
                  "steps " + quoted(path) + " --clock 'v(fb)' --start 'v(idle)' --vdd 1.2 --steps 'v(bw2)'");
    expectFailure("steps missing column", base + " --steps 'v(bw3),v(bw9)'");
    expectFailure("steps with an empty list", base + " --steps ','");
    expectFailure("steps missing --steps", base);
    expectFailure("steps missing --clock",
                  "steps " + quoted(path) + " --start 'v(en_cp)' --vdd 1.2 --steps 'v(bw1)'");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_lockmeas PATH_TO_LOCKMEAS\n";
        return 2;
    }
    binary = argv[1];
    if (access(binary.c_str(), X_OK) != 0) {
        std::cerr << "test_lockmeas: cannot run " << binary << "\n";
        return 2;
    }

    const char* base = std::getenv("TMPDIR");
    std::string pattern = std::string(base && *base ? base : "/tmp") + "/lockmeas.XXXXXX";
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data())) {
        std::cerr << "test_lockmeas: cannot make a folder under " << pattern << "\n";
        return 2;
    }
    folder = buffer.data();

    settleCases();
    cycleCases();
    failureCases();
    edgeCases();
    phaseEdgeCases();
    stepCases();

    std::string cleanup = "rm -rf " + quoted(folder);
    if (std::system(cleanup.c_str()) != 0)
        std::cerr << "test_lockmeas: could not remove " << folder << "\n";

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
