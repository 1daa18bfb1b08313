// -----------------------------------------------------------------------------
// logic_bench.cpp  Closed-loop self-checking bench of pll_ctrl
// -----------------------------------------------------------------------------

#include "Vpll_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

namespace {

// -----------------------------------------------------------------------------
// Loop constants
// -----------------------------------------------------------------------------

constexpr double F_REF      = 250e6;
constexpr double T_REF      = 1.0 / F_REF;
constexpr double CKR_DELAY  = 2e-9;        // ckr rises 2 ns after the reference
constexpr double DTC_OFFSET = 50e-12;      // DTC delay at code 0
constexpr double K_DCO      = 0.25e6;      // Hz per fine LSB
constexpr double FB_LOCK    = 480.37;      // fine code that hits the target
constexpr double FB_OFFSET  = 4.0;         // preset error in fine LSB
constexpr double PHASE_STEP = 20e-12;      // divider edge early at the start
constexpr double JITTER     = 0.5e-12;     // rms time noise at the detector
constexpr uint32_t SEED     = 20261;

// One DCO period at N = 19.2 is 700 DTC codes.
constexpr double DTC_LSB = 1.0 / (19.2 * F_REF) / 700.0;

struct Setup {
    std::string name;
    int         n_int;
    int         frac;
    double      g_start;      // preset over the true gain
    int         mu;
    int         cycles;
    double      drift;        // relative DCO drift over the run
};

struct Cycle {
    double skew;      // delayed reference minus divider edge
    double cancel;    // DTC delay plus the divider's lead on the ideal edge
    double g;         // DTC codes per period
    int    a_used;    // accumulator that set the DTC code
    int    p;
    int    fb;
    bool   edge;      // divider edge j seen by the detector
};

struct Result {
    std::vector<Cycle> cycles;
    double             g_true;
    int                g_preset;
};

double ratio(const Setup& setup) {
    return setup.n_int + setup.frac / 65536.0;
}

// -----------------------------------------------------------------------------
// Closed loop around pll_ctrl
// -----------------------------------------------------------------------------

class Loop {
public:
    explicit Loop(const Setup& setup) : setup_(setup) {
        context_ = std::make_unique<VerilatedContext>();
        dut_     = std::make_unique<Vpll_ctrl>(context_.get());
        random_.seed(SEED);
        f_target_ = ratio(setup) * F_REF;
        g_true_   = 1.0 / f_target_ / DTC_LSB;
    }

    Result run() {
        Result result;
        result.g_true   = g_true_;
        result.g_preset = static_cast<int>(std::lround(g_true_ * setup_.g_start * 256.0));
        configure(result.g_preset);
        reset();

        // DCO and divider start
        f_now_ = frequency(dut_->fb, 0);
        double first_edge = DTC_OFFSET + dut_->d * DTC_LSB - PHASE_STEP;
        next_phase_ = f_now_ * first_edge;

        int a_at_rise = 0;
        for (int j = 0; j < setup_.cycles; j++) {
            double t_j = j * T_REF;

            // ckr falls with the reference edge, taking the retimed bb
            advance(t_j);
            dut_->ckr = 0;
            dut_->eval();

            // DTC edge from the code loaded at the last rise
            int    d_used = dut_->d;
            double t_dtc  = t_j + DTC_OFFSET + d_used * DTC_LSB;

            // Detector decision, retimed at the ckr rise
            advance(t_j + CKR_DELAY);
            Cycle cycle{};
            cycle.edge = edge_time_.size() > static_cast<size_t>(j);
            bool bb = false;
            if (cycle.edge) {
                bb = edge_time_[j] + JITTER * gaussian() < t_dtc;
                double ideal = edge_phase_[0] + j * ratio(setup_);
                cycle.skew   = t_dtc - edge_time_[j];
                cycle.cancel = d_used * DTC_LSB + (ideal - edge_phase_[j]) / edge_freq_[j];
            }
            cycle.a_used = a_at_rise;

            // ckr rises and the logic loads fb, p and d
            a_at_rise = dut_->a;
            dut_->ckr = 1;
            dut_->eval();
            f_now_ = frequency(dut_->fb, j);
            dut_->bb = bb;
            dut_->eval();

            cycle.g  = dut_->g / 256.0;
            cycle.p  = dut_->p;
            cycle.fb = dut_->fb;
            result.cycles.push_back(cycle);
        }
        dut_->final();
        return result;
    }

private:
    void configure(int g_preset) {
        dut_->n_int       = setup_.n_int;
        dut_->frac        = setup_.frac;
        dut_->cb_preset   = 64;
        dut_->fbi_preset  = static_cast<int>(std::lround((FB_LOCK + FB_OFFSET) * 1024.0));
        dut_->g_preset    = g_preset;
        dut_->alpha       = 1;
        dut_->beta        = 16;
        dut_->mu          = setup_.mu;
        dut_->gear        = 3;
        dut_->gear_cycles = 400;
        dut_->loop_start  = 8;
        dut_->lms_start   = 600;
    }

    void reset() {
        dut_->rst = 1;
        dut_->bb  = 0;
        dut_->ckr = 0;
        dut_->eval();
        for (int i = 0; i < 2; i++) {
            dut_->ckr = 1;
            dut_->eval();
            dut_->ckr = 0;
            dut_->eval();
        }
        dut_->rst = 0;
        dut_->eval();
    }

    // Box-Muller on mt19937, whose sequence is fixed by the standard, so
    // every library draws the same noise.
    double gaussian() {
        double u1 = (random_() + 1.0) / 4294967297.0;
        double u2 = random_() / 4294967296.0;
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
    }

    double frequency(int fb, int j) const {
        double drift = setup_.drift * j / setup_.cycles;
        return f_target_ * (1.0 + drift) + K_DCO * (fb - FB_LOCK);
    }

    // Moves the DCO phase to time t, firing divider edges on the way. Each
    // division cycle takes the modulus that the divider reads at its start.
    void advance(double t) {
        while (phase_ + f_now_ * (t - time_) >= next_phase_) {
            time_ += (next_phase_ - phase_) / f_now_;
            phase_ = next_phase_;
            edge_time_.push_back(time_);
            edge_phase_.push_back(phase_);
            edge_freq_.push_back(f_now_);
            next_phase_ += 16 + dut_->p;
        }
        phase_ += f_now_ * (t - time_);
        time_ = t;
    }

    Setup                             setup_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl>        dut_;
    std::mt19937                      random_;
    double                            f_target_   = 0;
    double                            g_true_     = 0;
    double                            f_now_      = 0;
    double                            time_       = 0;
    double                            phase_      = 0;
    double                            next_phase_ = 0;
    std::vector<double>               edge_time_;
    std::vector<double>               edge_phase_;
    std::vector<double>               edge_freq_;
};

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

int passed = 0;
int failed = 0;

void report(bool pass, const std::string& name, const char* detail) {
    std::printf("%s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), detail);
    (pass ? passed : failed)++;
}

// Largest |skew| over a window, infinite when a divider edge went missing
double worst_skew(const Result& result, int from) {
    double worst = 0;
    for (size_t j = from; j < result.cycles.size(); j++) {
        const Cycle& cycle = result.cycles[j];
        if (!cycle.edge)
            return INFINITY;
        worst = std::max(worst, std::fabs(cycle.skew));
    }
    return worst;
}

void check_residue(const Setup& setup, int window) {
    Result result = Loop(setup).run();
    int    from   = setup.cycles - window;
    char   detail[256];

    double mean = 0;
    for (int j = from; j < setup.cycles; j++)
        mean += result.cycles[j].cancel;
    mean /= window;

    double worst   = 0;
    int    worst_a = 0;
    for (int j = from; j < setup.cycles; j++) {
        double residue = std::fabs(result.cycles[j].cancel - mean) / DTC_LSB;
        if (!std::isfinite(residue) || residue > worst) {
            worst   = residue;
            worst_a = result.cycles[j].a_used;
        }
    }
    double skew = worst_skew(result, from);
    double g    = result.cycles.back().g;

    std::snprintf(detail, sizeof detail,
                  "worst residue %.3f LSB at a = %d, g %.2f against %.2f, |skew| <= %.2f ps",
                  worst, worst_a, g, result.g_true, skew * 1e12);
    report(worst <= 1.0 && skew < 20e-12, setup.name + " residue", detail);

    // The modulus must average to the fraction over the window.
    double p_mean = 0;
    for (int j = from; j < setup.cycles; j++)
        p_mean += result.cycles[j].p;
    p_mean /= window;
    double p_error = p_mean - (ratio(setup) - 16.0);
    std::snprintf(detail, sizeof detail, "mean p %.5f, error %.5f", p_mean, p_error);
    report(std::fabs(p_error) < 1.0 / window + 1e-4, setup.name + " modulus", detail);
}

void check_lms(const Setup& setup, int window) {
    Result result = Loop(setup).run();
    int    from   = setup.cycles - window;
    char   detail[256];

    double worst = 0;
    for (int j = from; j < setup.cycles; j++)
        worst = std::max(worst, std::fabs(result.cycles[j].g / result.g_true - 1.0));
    double skew = worst_skew(result, from);

    int settled = setup.cycles;
    while (settled > 0 && std::fabs(result.cycles[settled - 1].g / result.g_true - 1.0) <= 0.02)
        settled--;

    char since[64];
    if (settled < setup.cycles)
        std::snprintf(since, sizeof since, "within 2 %% from cycle %d", settled);
    else
        std::snprintf(since, sizeof since, "never within 2 %%");
    std::snprintf(detail, sizeof detail,
                  "g from %.2f to %.2f against %.2f, worst error %.3f %% over the last %d cycles, %s",
                  result.g_preset / 256.0, result.cycles.back().g, result.g_true,
                  worst * 100.0, window, since);
    report(worst <= 0.02 && std::isfinite(skew), setup.name + " LMS", detail);
}

void check_integer(const Setup& setup, int settle) {
    Result result = Loop(setup).run();
    char   detail[256];

    int moved = 0;
    for (const Cycle& cycle : result.cycles)
        if (std::lround(cycle.g * 256.0) != result.g_preset)
            moved++;
    std::snprintf(detail, sizeof detail, "g left its preset %d times in %d cycles",
                  moved, setup.cycles);
    report(moved == 0, setup.name + " LMS frozen", detail);

    double skew = worst_skew(result, settle);
    std::snprintf(detail, sizeof detail, "|skew| <= %.2f ps after cycle %d", skew * 1e12, settle);
    report(skew < 20e-12, setup.name + " lock held", detail);

    // A rising DCO needs a falling fine code to hold the ratio.
    int    last     = setup.cycles - 1;
    double expected = -setup.drift * (last - settle) / setup.cycles * ratio(setup) * F_REF / K_DCO;
    double tracked  = result.cycles[last].fb - result.cycles[settle].fb;
    std::snprintf(detail, sizeof detail, "fb moved %.0f LSB, drift needs %.1f", tracked, expected);
    report(std::fabs(tracked - expected) <= 4.0, setup.name + " drift tracked", detail);
}

}  // namespace

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    // Residue at the detector once g has settled
    check_residue({"N=25.6",    25, 39322, 1.05, 4, 100000, 0.0}, 8192);
    check_residue({"N=25+1/64", 25, 1024,  1.05, 4, 100000, 0.0}, 8192);

    // LMS from 40 % either side
    check_lms({"N=19.2 g+40%",    19, 13107, 1.4, 128, 12000, 0.0}, 2000);
    check_lms({"N=19.2 g-40%",    19, 13107, 0.6, 128, 12000, 0.0}, 2000);
    check_lms({"N=25.6 g+40%",    25, 39322, 1.4, 128, 12000, 0.0}, 2000);
    check_lms({"N=25.6 g-40%",    25, 39322, 0.6, 128, 12000, 0.0}, 2000);
    check_lms({"N=25+1/64 g+40%", 25, 1024,  1.4, 128, 12000, 0.0}, 2000);
    check_lms({"N=25+1/64 g-40%", 25, 1024,  0.6, 128, 12000, 0.0}, 2000);

    // Integer ratio with the DCO drifting 0.3 %
    check_integer({"N=24 drift", 24, 0, 1.1, 128, 20000, 0.003}, 1000);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
