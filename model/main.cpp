#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "hop.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "margin.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace dipra;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --name value pairs after the positional arguments
std::map<std::string, std::string> options(int argc, char** argv, int first)
{
    std::map<std::string, std::string> result;
    for (int i = first; i < argc; ++i) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc) throw UsageError("unexpected argument '" + name + "'");
        if (!result.emplace(name.substr(2), argv[++i]).second) throw UsageError("'" + name + "' is repeated");
    }
    return result;
}

double numberOption(const std::map<std::string, std::string>& given, const std::string& name)
{
    auto found = given.find(name);
    if (found == given.end()) throw UsageError("--" + name + " is missing");
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (found->second.empty() || *end || !std::isfinite(value)) {
        throw UsageError("--" + name + " '" + found->second + "' is not a number");
    }
    return value;
}

void checkKnown(const std::map<std::string, std::string>& given, const std::vector<std::string>& known)
{
    for (const auto& [name, value] : given) {
        bool listed = false;
        for (const auto& item : known) listed = listed || item == name;
        if (!listed) throw UsageError("unknown option --" + name);
    }
}

int stepCommand(int argc, char** argv)
{
    if (argc < 3) throw UsageError("step needs PARAMS");
    Params params = loadParams(argv[2]);
    auto given = options(argc, argv, 3);
    checkKnown(given, {"band", "n-from", "n-to", "vtune", "trace"});
    double band = numberOption(given, "band");
    double from = numberOption(given, "n-from");
    double to = numberOption(given, "n-to");
    double vtune = numberOption(given, "vtune");
    if (!given.count("trace")) throw UsageError("--trace is missing");
    if (band != std::floor(band) || band < 0 || band >= bandCount) throw UsageError("--band must be 0..15");
    for (double n : {from, to}) {
        if (n != 30 && n != 31) throw UsageError("--n-from and --n-to must be 30 or 31");
    }
    if (vtune < 0 || vtune > params.vdd) throw UsageError("--vtune must lie between 0 and vdd");

    auto trace = wideStep(params, int(band), from == 31, to == 31, vtune, 3e-6);
    std::ofstream file(given["trace"]);
    if (!file) throw UsageError(given["trace"] + ": cannot be written");
    file.precision(12);
    for (const auto& point : trace) file << point.t << ' ' << point.f << '\n';
    file.close();
    if (!file) throw UsageError(given["trace"] + ": write failed");

    StepFigures figures = stepFigures(trace, to * params.fref);
    std::printf("settle_us = %.4f\npeak_ppm = %.1f\n", figures.settleUs, figures.peakPpm);
    return 0;
}

int stepfigCommand(int argc, char** argv)
{
    if (argc < 3) throw UsageError("stepfig needs TRACE");
    auto given = options(argc, argv, 3);
    checkKnown(given, {"target"});
    double target = numberOption(given, "target");
    StepFigures figures = stepFigures(readTrace(argv[2]), target);
    std::printf("settle_us = %.4f\npeak_ppm = %.1f\n", figures.settleUs, figures.peakPpm);
    return 0;
}

// positional numbers after the command, then --name value pairs
std::vector<double> numbers(int argc, char** argv, int& next)
{
    std::vector<double> values;
    for (; next < argc && std::string(argv[next]).rfind("--", 0) != 0; ++next) {
        char* end = nullptr;
        double value = std::strtod(argv[next], &end);
        if (!*argv[next] || *end || !std::isfinite(value)) throw UsageError(std::string("'") + argv[next] + "' is not a number");
        values.push_back(value);
    }
    return values;
}

int sharefitCommand(int argc, char** argv)
{
    int next = 2;
    auto charges = numbers(argc, argv, next);
    if (charges.size() != 4) throw UsageError("sharefit needs four charges");
    auto given = options(argc, argv, next);
    checkKnown(given, {"delay", "step", "period", "rest", "floor"});
    ShareFigures figures = shareFigures(charges, numberOption(given, "delay"), numberOption(given, "step"),
                                        numberOption(given, "period"), given.count("rest") ? numberOption(given, "rest") : 0,
                                        given.count("floor") ? numberOption(given, "floor") : 0);
    std::printf("share_below = %.4e\nshare_above = %.4e\ndummy_tau = %.4e\ndummy_tau_up = %.4e\nshare_none = %d\n",
                figures.below, figures.above, figures.tau, figures.tauUp, figures.none ? 1 : 0);
    return 0;
}

int enablefitCommand(int argc, char** argv)
{
    int next = 2;
    auto charges = numbers(argc, argv, next);
    auto given = options(argc, argv, next);
    checkKnown(given, {"period"});
    std::printf("enable = %.4e\n", enableTime(charges, numberOption(given, "period")));
    return 0;
}

int gainfitCommand(int argc, char** argv)
{
    int next = 2;
    auto charges = numbers(argc, argv, next);
    auto given = options(argc, argv, next);
    checkKnown(given, {"offsets"});
    if (!given.count("offsets")) throw UsageError("--offsets is missing");
    std::vector<double> offsets;
    std::istringstream list(given["offsets"]);
    for (std::string item; std::getline(list, item, ',');) {
        char* end = nullptr;
        double value = std::strtod(item.c_str(), &end);
        if (item.empty() || *end || !std::isfinite(value)) throw UsageError("--offsets '" + item + "' is not a number");
        offsets.push_back(value);
    }
    FreeGain figures = freeGain(charges, offsets);
    for (int state = 0; state < 7; ++state) {
        std::printf("gain %d %.5e\nrest %d %.5e\n", state, figures.gain[state], state, figures.rest[state]);
    }
    return 0;
}

int marginCommand(int argc, char** argv)
{
    if (argc != 3) throw UsageError("margin needs PARAMS");
    Params params = loadParams(argv[2]);
    auto cases = marginCases(params);
    for (const auto& item : cases) {
        std::printf("# state %d band %2d channel %2d vtune %.3f crossover %.3f MHz margin %.2f deg\n", item.state,
                    item.band, item.channel, item.vtune, item.margin.crossoverHz / 1e6, item.margin.degrees);
    }
    MarginCase worst = worstMargin(cases);
    std::printf("pm_min_deg = %.2f\n", worst.margin.degrees);
    return 0;
}

// seven fb cycle counts, comma separated
std::array<int, 7> stepsOption(const std::string& text)
{
    std::array<int, 7> steps{};
    std::istringstream list(text);
    std::string item;
    int count = 0;
    while (std::getline(list, item, ',')) {
        char* end = nullptr;
        long value = std::strtol(item.c_str(), &end, 10);
        if (item.empty() || *end || value < 1 || value > 4095 || count >= 7) {
            throw UsageError("--steps takes seven fb cycle counts from 1 to 4095, comma separated");
        }
        steps[count++] = int(value);
    }
    if (count != 7) throw UsageError("--steps takes seven fb cycle counts from 1 to 4095, comma separated");
    return steps;
}

int figuresCommand(int argc, char** argv)
{
    if (argc < 3) throw UsageError("figures needs PARAMS");
    Params params = loadParams(argv[2]);
    auto given = options(argc, argv, 3);
    checkKnown(given, {"steps"});
    return printFigures(params, std::cout, given.count("steps") ? stepsOption(given["steps"]) : nominalSteps);
}

int ruleCommand(int argc, char** argv)
{
    if (argc < 3) throw UsageError("rule needs PARAMS");
    Params params = loadParams(argv[2]);
    auto given = options(argc, argv, 3);
    checkKnown(given, {"hold"});
    int hold = 1000;
    if (given.count("hold")) {
        double value = numberOption(given, "hold");
        if (value != std::floor(value) || value < 10 || value > 4095) throw UsageError("--hold takes 10 to 4095 fb cycles");
        hold = int(value);
    }
    return printRule(params, std::cout, hold);
}

int hopCommand(int argc, char** argv)
{
    if (argc < 3) throw UsageError("hop needs PARAMS");
    Params params = loadParams(argv[2]);
    auto given = options(argc, argv, 3);
    checkKnown(given, {"schedule", "trace", "to", "steps", "residual"});
    std::array<int, 7> steps = given.count("steps") ? stepsOption(given["steps"]) : nominalSteps;
    int band3000 = nearestBand(params, 0), band3100 = nearestBand(params, 1);
    if (given.count("residual")) {
        const std::string& way = given["residual"];
        if (way != "up" && way != "down") throw UsageError("--residual takes up or down");
        int to = given.count("to") ? int(numberOption(given, "to")) : 31;
        forceResidual(params, to == 31 ? 0 : 1, way == "up");
    }
    return traceHop(params, given.count("schedule") ? given["schedule"] : "stepped",
                    given.count("to") ? int(numberOption(given, "to")) : 31,
                    given.count("trace") ? given["trace"] : "", steps, std::cout, band3000, band3100);
}

void usage()
{
    std::cerr << "usage: dipra_model figures PARAMS [--steps T0,..,T6]\n"
                 "       dipra_model step PARAMS --band B --n-from 30 --n-to 31 --vtune V --trace FILE\n"
                 "       dipra_model stepfig TRACE --target HZ\n"
                 "       dipra_model sharefit Q1 Q2 Q3 Q4 --delay T --step V --period T [--rest Q] [--floor Q]\n"
                 "       dipra_model enablefit Q1 ... Qn --period T\n"
                 "       dipra_model gainfit Q1 ... Q21 --offsets D6,..,D0\n"
                 "       dipra_model margin PARAMS\n"
                 "       dipra_model rule PARAMS [--hold CYCLES]\n"
                 "       dipra_model hop PARAMS [--schedule stepped|onestep] [--to 30|31] [--steps T0,..,T6]\n"
                 "                          [--residual up|down] [--trace FILE]\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage();
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "figures") return figuresCommand(argc, argv);
        if (command == "step") return stepCommand(argc, argv);
        if (command == "stepfig") return stepfigCommand(argc, argv);
        if (command == "margin") return marginCommand(argc, argv);
        if (command == "sharefit") return sharefitCommand(argc, argv);
        if (command == "enablefit") return enablefitCommand(argc, argv);
        if (command == "gainfit") return gainfitCommand(argc, argv);
        if (command == "hop") return hopCommand(argc, argv);
        if (command == "rule") return ruleCommand(argc, argv);
        usage();
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "dipra_model: " << error.what() << '\n';
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dipra_model: " << error.what() << '\n';
        return 1;
    }
}
