// Verilator main for the lane model

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "Vlane_model.h"
#include "verilated.h"

static std::map<std::string, std::vector<double>> parameters;
static int exit_code = 0;

static void fail(const std::string& message) {
    std::cerr << "lane_model: " << message << std::endl;
    std::exit(2);
}

static void load_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read params file " + path);

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);

        std::istringstream words(line);
        std::string name, token;
        if (!(words >> name)) continue;

        std::vector<double> values;
        while (words >> token) {
            char* end = nullptr;
            errno = 0;
            double value = std::strtod(token.c_str(), &end);
            if (end == token.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
                fail(path + ":" + std::to_string(number) + ": bad number '" + token + "' for " + name);
            values.push_back(value);
        }
        if (values.empty()) fail(path + ":" + std::to_string(number) + ": no value for " + name);
        if (parameters.count(name)) fail(path + ":" + std::to_string(number) + ": " + name + " given twice");
        parameters[name] = values;
    }

    // required entries and their lengths (0 for any length of 2 or more)
    const std::vector<std::pair<std::string, size_t>> required = {
        {"ui_ps", 1}, {"pulse_step_ps", 1}, {"pulse", 0}, {"even_sample_ps", 64},
        {"odd_sample_ps", 64}, {"code_phase", 64}, {"slope_factor", 1}, {"main_slope", 1}, {"thr_lsb_v", 1}, {"thr_zero_v", 1}};
    for (const auto& [name, count] : required) {
        auto entry = parameters.find(name);
        if (entry == parameters.end()) fail(path + ": missing " + name);
        size_t have = entry->second.size();
        if ((count == 0 && have < 2) || (count != 0 && have != count))
            fail(path + ": " + name + " has " + std::to_string(have) + " values");
    }
    for (const char* name : {"ui_ps", "pulse_step_ps", "thr_lsb_v", "slope_factor"})
        if (parameters[name][0] <= 0) fail(path + ": " + name + " must be positive");

    const std::map<std::string, double> defaults = {
        {"offset_even_v", 0.0}, {"offset_odd_v", 0.0}, {"offset_err_v", 0.0},
        {"noise_v", 1.5e-3},   {"jitter_ui_rms", 0.01}};
    for (const auto& [name, value] : defaults)
        if (!parameters.count(name)) parameters[name] = {value};
        else if (parameters[name].size() != 1) fail(path + ": " + name + " takes one value");
}

extern "C" int param_count(const char* name) {
    auto entry = parameters.find(name);
    return entry == parameters.end() ? 0 : static_cast<int>(entry->second.size());
}

extern "C" double param_value(const char* name, int index) {
    auto entry = parameters.find(name);
    if (entry == parameters.end() || index < 0 || index >= static_cast<int>(entry->second.size()))
        fail(std::string("no value ") + std::to_string(index) + " for " + name);
    return entry->second[index];
}

extern "C" void model_fail(const char* message) { fail(message); }

extern "C" void model_exit(int code) { exit_code = code; }

int main(int argc, char** argv) {
    std::string path;
    for (int i = 1; i < argc; i++) {
        std::string argument = argv[i];
        if (argument.rfind("+params=", 0) == 0) path = argument.substr(8);
    }
    if (path.empty()) fail("no +params=FILE given");
    load_parameters(path);

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vlane_model>(context.get());

    // one clock cycle a ck2 period; the model ends the run itself
    const long long max_cycles = 50'000'000;
    model->clk = 0;
    model->eval();
    for (long long cycle = 0; cycle < max_cycles && !context->gotFinish(); cycle++) {
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
    }
    if (!context->gotFinish()) fail("run did not finish");
    model->final();
    return exit_code;
}
