// -----------------------------------------------------------------------------
// logic_bench.cpp  Closed-loop self-checking bench of pll_ctrl
// -----------------------------------------------------------------------------

#include "Vpll_ctrl.h"
#include "verilated.h"
#if VM_TRACE
#include "verilated_vcd_c.h"
#endif

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <functional>
#include <map>
#include <memory>
#include <numeric>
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
constexpr double DETECTOR   = 0.3e-12;     // rms time noise of the detector input
constexpr double PHASE_STEP = 20e-12;      // divider edge early at a preset start
constexpr uint32_t SEED     = 20261;
constexpr double WARMING    = -9.0;        // DCO slope of a die warming 10 C a millisecond, ppm/us

// Register addresses
enum Address : int {
    CONTROL = 0x00, N_INT = 0x01, FRAC = 0x02, CB_PRESET = 0x03, FBI_INT = 0x04, FBI_FRAC = 0x05,
    G_LOW = 0x06, G_HIGH = 0x07, ALPHA = 0x08, BETA = 0x09, MU = 0x0A, MU_START = 0x0B,
    MU_CYCLES = 0x0C, GEAR_TOP = 0x0D, GEAR_CYCLES = 0x0E, TRIM_TARGET = 0x0F, DITHER = 0x14,
    STATUS = 0x20, MONITOR_STEP = 0x21, KDCO_COUNT = 0x22, RHO_SUM = 0x29
};

enum State : int { IDLE, SETTLE, BAND, FLL, GAIN, ACQUIRE, LMS, TRACK, MONITOR, HELD, FAIL };

// -----------------------------------------------------------------------------
// DCO band table
// -----------------------------------------------------------------------------

// Period linear in the band and fine capacitance, shaped like the tt table of
// the dco bench at 125 C (2.77 ps a band and 7.6 fs a fine LSB near 6.4 GHz).
// Each band bit carries a weight error, so the band steps are uneven.
struct Table {
    double scale      = 1.0;
    double base       = 68e-12;
    double band_step  = 2.77e-12;
    double fine_step  = 7.6e-15;
    double weights[7] = {1.02, 0.985, 1.01, 0.98, 1.015, 0.99, 1.005};

    // Measured band ends, which replace the synthetic table when loaded
    std::vector<double> low;
    std::vector<double> high;

    double period(int cb, int fb) const {
        if (!low.empty())
            return scale * (low[cb] + (high[cb] - low[cb]) * fb / 1023.0);
        double bands = 0;
        for (int b = 0; b < 7; b++)
            if (!((cb >> b) & 1))
                bands += weights[b] * (1 << b);
        return scale * (base + band_step * bands + fine_step * (1023 - fb));
    }
    double frequency(int cb, double fb) const {
        int    low = static_cast<int>(std::floor(fb));
        double f0  = 1.0 / period(cb, std::clamp(low, 0, 1023));
        double f1  = 1.0 / period(cb, std::clamp(low + 1, 0, 1023));
        return f0 + (f1 - f0) * (fb - low);
    }
    // Mean fine step between two codes, Hz per LSB
    double gain(int cb, int from, int to) const {
        return (frequency(cb, to) - frequency(cb, from)) / (to - from);
    }
};

// Band table from tests/cases/dco_bands_<corner>.csv, false when it is
// missing or garbled
bool load_bands(Table& table, const std::string& corner) {
    std::string path = "tests/cases/dco_bands_" + corner + ".csv";
    FILE*       file = std::fopen(path.c_str(), "r");
    if (!file)
        return false;
    char line[256];
    int  band = 0;
    bool header = false;
    while (std::fgets(line, sizeof line, file)) {
        if (line[0] == '#')
            continue;
        if (!header) {
            header = std::strncmp(line, "band,period_fine0_ps,period_fine1023_ps", 39) == 0;
            if (!header)
                break;
            continue;
        }
        int    number = 0;
        double low = 0, high = 0;
        char   rest = 0;
        if (std::sscanf(line, "%d,%lf,%lf%c", &number, &low, &high, &rest) < 3 || number != band
            || !(low > high && high > 10))
            break;
        table.low.push_back(low * 1e-12);
        table.high.push_back(high * 1e-12);
        band++;
    }
    std::fclose(file);
    if (band != 128) {
        table.low.clear();
        table.high.clear();
        return false;
    }
    return true;
}

struct Corner {
    std::string name;
    double      dtc_lsb;
    double      ring_noise;           // rms random walk of the DCO edge per reference cycle
    double      scale;                // period scale of the band table
    double      detector = DETECTOR;  // rms detector-side noise an edge
    double      kdco     = 0;         // fine gain near 6.4 GHz, Hz per LSB, 0 for the table's own
    double      flicker  = 0;         // 1/f^3 corner of the ring, Hz, 0 for white FM alone
};

const Corner TT{"tt", 0.47e-12, 0.60e-12, 1.00};
const Corner SS{"ss", 0.87e-12, 0.755e-12, 1.12};
const Corner FF{"ff", 0.25e-12, 0.60e-12, 0.88};

// Noise mixes of the budget's design points: the ring as sqrt(c T_ref) with
// its flicker corner, and the DTC's noise at full code with the detector's
// 0.3 ps, in quadrature
const Corner TT_MIX{"tt", 0.481e-12, 0.4477e-12, 1.00, 1.4905e-12, 0.274e6, 495e3};
const Corner SS_MIX{"ss", 0.897e-12, 0.6277e-12, 1.12, 3.6224e-12, 0.265e6, 272e3};
const Corner FF_MIX{"ff", 0.251e-12, 0.2939e-12, 0.88, 0.7250e-12, 0.250e6, 761e3};

// The ff mix with its detector-side noise 6 dB down, below that of the quieter DTC buffer
const Corner FF_QUIET{"ff", 0.251e-12, 0.2939e-12, 0.88, 0.3625e-12, 0.250e6, 761e3};

// -----------------------------------------------------------------------------
// Noise
// -----------------------------------------------------------------------------

// Box-Muller on mt19937, whose sequence is fixed by the standard, so every
// library draws the same noise.
double gaussian(std::mt19937& random) {
    double u1 = (random() + 1.0) / 4294967297.0;
    double u2 = random() / 4294967296.0;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

// Flicker FM of the ring as time kicks a reference cycle. First-order
// sections with poles two a decade from 10 Hz to 30 MHz, each of equal
// variance s^2 and with its own draws, sum to a one-sided density of
// s^2 / (f ln r) for a pole ratio r. s is set so that this equals the white
// kicks' density 2 sigma^2 / f_ref at the corner. The draws come from a
// stream of their own, so the white noise of a seed stays as it was.
class Flicker {
public:
    static constexpr int    POLES     = 14;
    static constexpr double POLE_LOW  = 10.0;
    static constexpr double POLE_HIGH = 30e6;

    Flicker(double white, double corner, uint32_t seed) {
        if (!(white > 0 && corner > 0))
            return;
        std::seed_seq stream{seed, 1u};
        random_.seed(stream);
        double ratio = std::pow(POLE_HIGH / POLE_LOW, 1.0 / (POLES - 1));
        double size  = white * std::sqrt(2.0 * corner * std::log(ratio) / F_REF);
        for (int k = 0; k < POLES; k++) {
            double pole = std::exp(-2.0 * M_PI * POLE_LOW * std::pow(ratio, k) / F_REF);
            sections_.push_back({pole, size * std::sqrt(1.0 - pole * pole), size * draw()});
        }
    }

    double next() {
        double sum = 0;
        for (Section& section : sections_) {
            section.state = section.pole * section.state + section.drive * draw();
            sum += section.state;
        }
        return sum;
    }

private:
    // Box-Muller with both values of each pair used
    double draw() {
        spare_ = !spare_;
        if (!spare_)
            return second_;
        double u1     = (random_() + 1.0) / 4294967297.0;
        double u2     = random_() / 4294967296.0;
        double radius = std::sqrt(-2.0 * std::log(u1));
        second_       = radius * std::sin(2.0 * M_PI * u2);
        return radius * std::cos(2.0 * M_PI * u2);
    }

    struct Section {
        double pole;
        double drive;
        double state;
    };
    std::vector<Section> sections_;
    std::mt19937         random_;
    bool                 spare_  = false;
    double               second_ = 0;
};

// In-place radix-2 FFT, the size a power of two
void fft(std::vector<std::complex<double>>& x) {
    size_t size = x.size();
    for (size_t i = 1, j = 0; i < size; i++) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(x[i], x[j]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        for (size_t start = 0; start < size; start += length) {
            for (size_t k = 0; k < length / 2; k++) {
                std::complex<double> turn = std::polar(1.0, -2.0 * M_PI * k / length);
                std::complex<double> a    = x[start + k];
                std::complex<double> b    = x[start + k + length / 2] * turn;
                x[start + k]              = a + b;
                x[start + k + length / 2] = a - b;
            }
        }
    }
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

struct Cycle;

struct Setup {
    std::string name;
    Corner      corner      = TT;
    int         n_int       = 25;
    int         frac        = 39322;
    int         cycles      = 6000;
    bool        cold        = true;
    bool        hold        = false;
    bool        trim        = true;
    double      g_start     = 1.0;     // preset over the true gain, preset start only
    double      g_cold      = 0;       // absolute preset in codes for a cold start, 0 for tt's
    int         mu          = 32;
    int         mu_start    = 1024;
    int         mu_cycles   = 192;
    int         gear_top    = 7;
    int         gear_cycles = 128;
    double      alpha       = 1.0;     // fine LSB, preset start only
    double      beta        = 0.0195;  // fine LSB, preset start only
    double      fb_offset   = 0;       // preset error in fine LSB, preset start only
    double      noise_scale = 1.0;
    double      table_scale = 1.0;
    double      start_phase = 0.0;     // first divider edge, in DCO cycles
    double      drift       = 0;       // relative DCO drift over the run
    double      warming     = 0;       // DCO slope from reset, ppm/us
    int         monitor_at  = -1;
    int         jump_at     = -1;
    double      jump        = 0;       // relative frequency jump
    int         trim_target = -1;
    int         dither      = -1;
    bool        measured    = false;   // band table of the dco bench at this corner
    uint32_t    seed        = SEED;    // noise seed, LOGIC_SEED overrides it
    int         ramp_at     = -1;
    double      ramp        = 0;       // relative DCO drift a cycle from ramp_at
    double      ramp_span   = 0;       // largest relative drift of the ramp
    bool        record      = true;    // false keeps no cycle record, for long runs

    // Host and observer of long runs, called every cycle when set: the host
    // sees the last cycle and STATUS before the rising edge and returns true
    // to write a monitor request on it, the observer sees each cycle.
    std::function<bool(int, const Cycle&, int)> host;
    std::function<void(int, const Cycle&)>      watch;
};

struct Cycle {
    double skew;      // DTC edge minus the nearest divider edge
    double cancel;    // DTC delay plus the divider's lead on the ideal edge, preset starts
    double phase;     // DCO phase at the reference edge, cycles
    double kick;      // ring noise added to the DCO edge time this cycle
    double g;
    int    a_used;
    int    p;
    bool   carry;
    int    cb;
    int    fb;
    int    state;
    bool   lock;
    bool   cal_fail;
    int    alpha;
    int    beta;
    int    rho;       // correlation sum of the calibration's last window
    int    fbi;       // integral path in quarter fine LSB
    bool   bb;
};

struct Result {
    std::vector<Cycle> cycles;
    double             f_target;
    double             g_true;
    int                g_preset;
    int                monitor_step = 0;
    int                kdco_count   = 0;
    int                status       = 0;
    int                rho_sum      = 0;
    Table              table;
    bool               loaded = true;
};

double ratio(const Setup& setup) {
    return setup.n_int + setup.frac / 65536.0;
}

uint32_t noise_seed(const Setup& setup) {
    const char* seed = std::getenv("LOGIC_SEED");
    return seed ? static_cast<uint32_t>(std::strtoul(seed, nullptr, 10)) : setup.seed;
}

// -----------------------------------------------------------------------------
// Closed loop around pll_ctrl
// -----------------------------------------------------------------------------

class Loop {
public:
    explicit Loop(const Setup& setup) : setup_(setup) {
        context_ = std::make_unique<VerilatedContext>();
#if VM_TRACE
        context_->traceEverOn(true);
#endif
        dut_     = std::make_unique<Vpll_ctrl>(context_.get());
        random_.seed(noise_seed(setup));
        flicker_ = Flicker(setup.corner.ring_noise, setup.corner.flicker, noise_seed(setup));
        table_.scale = setup.corner.scale * setup.table_scale;
        if (setup.measured) {
            table_.scale = setup.table_scale;
            loaded_      = load_bands(table_, setup.corner.name);
        }
        f_target_    = ratio(setup) * F_REF;
        if (setup.corner.kdco > 0)
            table_.fine_step = setup.corner.kdco / (f_target_ * f_target_ * table_.scale);
        lsb_         = setup.corner.dtc_lsb;
        g_true_      = 1.0 / f_target_ / lsb_;
    }

    Result run() {
        Result result;
        result.loaded   = loaded_;
        if (!loaded_)
            return result;
        result.f_target = f_target_;
        result.g_true   = g_true_;
        result.table    = table_;

        // g preset: tt's gain at this ratio for a cold start
        double g_codes = setup_.cold ? (setup_.g_cold > 0 ? setup_.g_cold : 1.0 / f_target_ / TT.dtc_lsb)
                                     : g_true_ * setup_.g_start;
        result.g_preset = static_cast<int>(std::lround(g_codes * 256.0));
        reset();
        configure(result.g_preset);

        f_now_ = frequency(0);
        if (setup_.cold)
            next_phase_ = setup_.start_phase + 16 + dut_->p;
        else {
            double first_edge = DTC_OFFSET + dut_->d * lsb_ - PHASE_STEP;
            next_phase_ = f_now_ * first_edge;
        }

        int a_at_rise = 0;
        for (int j = 0; j < setup_.cycles; j++) {
            double t_j = j * T_REF;

            // ckr falls with the reference edge, taking the retimed bb
            advance(t_j);
            double kick = setup_.corner.ring_noise * setup_.noise_scale * gaussian(random_)
                        + flicker_.next() * setup_.noise_scale;
            phase_ -= f_now_ * kick;
            Cycle cycle{};
            cycle.kick  = kick;
            cycle.phase = phase_;
            dut_->ckr = 0;
            dut_->eval();
#if VM_TRACE
            dump_at(t_j);
#endif

            // DTC edge from the code loaded at the last rise
            int    d_used = dut_->d;
            double t_dtc  = t_j + DTC_OFFSET + d_used * lsb_;

            // Detector: div sampled by the DTC edge, high for 8 + (p mod 8) DCO
            // cycles after its rise as in the divider
            advance(t_j + CKR_DELAY);
            double sample = t_dtc + setup_.corner.detector * gaussian(random_);
            bool   bb     = false;
            auto   after  = std::upper_bound(edge_time_.begin(), edge_time_.end(), sample);
            if (after != edge_time_.begin()) {
                size_t last = (after - edge_time_.begin()) - 1;
                bb = sample - edge_time_[last] < edge_high_[last];
            }
            double nearest = INFINITY;
            for (auto it = (after == edge_time_.begin() ? after : after - 1);
                 it != edge_time_.end() && it <= after; ++it)
                if (std::fabs(t_dtc - *it) < std::fabs(nearest))
                    nearest = t_dtc - *it;
            cycle.skew = nearest;
            if (!setup_.cold && edge_time_.size() > static_cast<size_t>(j)) {
                double ideal = edge_phase_[0] + j * ratio(setup_);
                cycle.cancel = d_used * lsb_ + (ideal - edge_phase_[j]) / edge_freq_[j];
            }
            cycle.a_used = a_at_rise;
            cycle.bb     = bb;

            // ckr rises and the logic loads its codes, with the monitor
            // request written on this edge when due
            bool request = false;
            if (setup_.host) {
                int status = read(STATUS);
                request    = setup_.host(j, last_, status);
            }
            if (j == setup_.monitor_at || request) {
                dut_->bus_write      = 1;
                dut_->bus_address    = CONTROL;
                dut_->bus_write_data = control() | 0x8;
            }
            a_at_rise = dut_->a;
            dut_->ckr = 1;
            dut_->eval();
            dut_->bus_write = 0;
            f_now_ = frequency(j);
            dut_->bb = bb;
            dut_->eval();
#if VM_TRACE
            dump_at(t_j + CKR_DELAY);
#endif

            cycle.g        = dut_->g / 256.0;
            cycle.p        = dut_->p;
            cycle.carry    = dut_->carry;
            cycle.cb       = dut_->cb;
            cycle.fb       = dut_->fb;
            cycle.state    = dut_->state;
            cycle.lock     = dut_->lock;
            cycle.cal_fail = dut_->cal_fail;
            cycle.alpha    = dut_->alpha_now;
            cycle.beta     = dut_->beta_now;
            cycle.rho      = dut_->rho_sum;
            cycle.fbi      = static_cast<int>(dut_->fbi >> 12);
            if (setup_.watch)
                setup_.watch(j, cycle);
            last_ = cycle;
            if (setup_.record)
                result.cycles.push_back(cycle);
#if VM_TRACE
            if (dump_window(j, cycle))
                break;
#endif

            // Without a record only the latest divider edges are needed.
            if (!setup_.record && setup_.cold && edge_time_.size() > 8192) {
                size_t old = edge_time_.size() - 64;
                edge_time_.erase(edge_time_.begin(), edge_time_.begin() + old);
                edge_phase_.erase(edge_phase_.begin(), edge_phase_.begin() + old);
                edge_freq_.erase(edge_freq_.begin(), edge_freq_.begin() + old);
                edge_high_.erase(edge_high_.begin(), edge_high_.begin() + old);
            }
        }
        dump(result);
        result.monitor_step = read(MONITOR_STEP);
        result.kdco_count   = read(KDCO_COUNT);
        result.status       = read(STATUS);
        result.rho_sum      = static_cast<int16_t>(read(RHO_SUM));
        dut_->final();
        return result;
    }

private:
    // Every 64th cycle of the case named by LOGIC_TRACE, for debugging a case
    void dump(const Result& result) const {
        const char* name = std::getenv("LOGIC_TRACE");
        if (!name || setup_.name != name)
            return;
        const auto& c = result.cycles;
        for (size_t j = 64; j < c.size(); j += 64) {
            double f = (c[j].phase - c[j - 64].phase) / (64 * T_REF);
            std::printf("trace %6zu state %2d cb %3d fb %4d g %7.2f alpha %4d lock %d ppm %9.1f skew %7.2f ps\n",
                        j, c[j].state, c[j].cb, c[j].fb, c[j].g, c[j].alpha, c[j].lock,
                        (f / result.f_target - 1) * 1e6, c[j].skew * 1e12);
        }
    }

    int control() const {
        return 0x1 | (setup_.cold ? 0 : 0x2) | (setup_.hold ? 0x4 : 0) | (setup_.trim ? 0x10 : 0);
    }

    void configure(int g_preset) {
        write(N_INT, setup_.n_int);
        write(FRAC, setup_.frac);
        write(G_LOW, g_preset & 0xFFFF);
        write(G_HIGH, g_preset >> 16);
        write(MU, setup_.mu);
        write(MU_START, setup_.mu_start);
        write(MU_CYCLES, setup_.mu_cycles);
        write(GEAR_TOP, setup_.gear_top);
        write(GEAR_CYCLES, setup_.gear_cycles);
        if (setup_.trim_target >= 0)
            write(TRIM_TARGET, setup_.trim_target);
        if (setup_.dither >= 0)
            write(DITHER, setup_.dither);
        if (!setup_.cold) {
            int    cb = 0;
            double fb = 0;
            preset_codes(cb, fb);
            int fbi = static_cast<int>(std::lround((fb + setup_.fb_offset) * 1024.0));
            write(CB_PRESET, cb);
            write(FBI_INT, fbi >> 10);
            write(FBI_FRAC, fbi & 0x3FF);
            write(ALPHA, static_cast<int>(std::lround(setup_.alpha * 32)));
            write(BETA, static_cast<int>(std::lround(setup_.beta * 16384)));
        }
        write(CONTROL, control());
    }

    // Band with the target nearest mid-range, and the fine code that hits it
    void preset_codes(int& cb, double& fb) const {
        double best = INFINITY;
        for (int band = 0; band < 128; band++) {
            double f0 = table_.frequency(band, 0), f1 = table_.frequency(band, 1023);
            double code = (f_target_ - f0) / (f1 - f0) * 1023;
            for (int i = 0; i < 4; i++)
                code += (f_target_ - table_.frequency(band, code)) / table_.gain(band, 0, 1023);
            if (std::fabs(code - 512) < best) {
                best = std::fabs(code - 512);
                cb   = band;
                fb   = code;
            }
        }
    }

    void tick() {
        dut_->ckr = 1;
        dut_->eval();
        dut_->ckr = 0;
        dut_->eval();
    }

    void write(int address, int data) {
        dut_->bus_write      = 1;
        dut_->bus_address    = address;
        dut_->bus_write_data = data;
        dut_->eval();
        if (dut_->bus_error)
            std::printf("bench: write to unknown address %02x\n", address);
        dut_->ckr = 1;
        dut_->eval();
        dut_->bus_write = 0;
        dut_->eval();
        dut_->ckr = 0;
        dut_->eval();
    }

    int read(int address) {
        dut_->bus_address = address;
        dut_->eval();
        return dut_->bus_read_data;
    }

    void reset() {
        dut_->rst = 1;
        dut_->bb  = 0;
        dut_->div = 0;
        dut_->ckr = 0;
        dut_->bus_write = 0;
        dut_->eval();
        tick();
        tick();
        dut_->rst = 0;
        dut_->eval();
    }

    double frequency(int j) const {
        double f = table_.frequency(dut_->cb, dut_->fb);
        f *= 1.0 + setup_.drift * j / setup_.cycles;
        f *= 1.0 + setup_.warming * 1e-6 * (j * T_REF * 1e6);
        if (setup_.jump_at >= 0 && j >= setup_.jump_at)
            f *= 1.0 + setup_.jump;
        if (setup_.ramp_at >= 0 && j >= setup_.ramp_at)
            f *= 1.0 + std::clamp(setup_.ramp * (j - setup_.ramp_at), -setup_.ramp_span, setup_.ramp_span);
        return f;
    }

    // Moves the DCO phase to time t, firing divider edges on the way. Each
    // division cycle takes the modulus that the divider reads at its start.
    void advance(double t) {
        while (phase_ + f_now_ * (t - time_) >= next_phase_) {
            time_ += (next_phase_ - phase_) / f_now_;
            phase_ = next_phase_;
#if VM_TRACE
            div_fall(time_);
#endif
            int modulus = 16 + dut_->p;
            edge_time_.push_back(time_);
            edge_phase_.push_back(phase_);
            edge_freq_.push_back(f_now_);
            edge_high_.push_back((8 + dut_->p % 8) / f_now_);
            next_phase_ += modulus;
            dut_->div = 1;
            dut_->eval();
#if VM_TRACE
            // In a dump div stays high for its divider's high time, so that
            // its duty is the divider's. Only its rising edge acts.
            if (vcd_) {
                dump_at(time_);
                fall_at_ = time_ + edge_high_.back();
                continue;
            }
#endif
            dut_->div = 0;
            dut_->eval();
        }
#if VM_TRACE
        div_fall(t);
#endif
        phase_ += f_now_ * (t - time_);
        time_ = t;
    }

#if VM_TRACE
public:
    // Every net of pll_ctrl over `cycles` reference cycles, from the first
    // cycle in track with the lock flag up
    void dump_track(const std::string& path, int cycles) {
        dump_path_   = path;
        dump_cycles_ = cycles;
    }

    int dump_start() const {
        return dump_start_;
    }

    bool dump_done() const {
        return dump_done_;
    }

private:
    void dump_at(double t) {
        if (vcd_)
            vcd_->dump(static_cast<uint64_t>(std::llround(t * 1e12)));
    }

    void div_fall(double t) {
        if (fall_at_ < 0 || fall_at_ > t)
            return;
        dut_->div = 0;
        dut_->eval();
        dump_at(fall_at_);
        fall_at_ = -1;
    }

    bool dump_window(int j, const Cycle& cycle) {
        if (dump_path_.empty() || dump_done_)
            return false;
        if (!vcd_ && cycle.state == TRACK && cycle.lock) {
            vcd_ = std::make_unique<VerilatedVcdC>();
            dut_->trace(vcd_.get(), 99);
            vcd_->set_time_unit("1ps");
            vcd_->set_time_resolution("1ps");
            vcd_->open(dump_path_.c_str());
            dump_start_ = j;
            dump_at(j * T_REF + CKR_DELAY);
            return false;
        }
        if (vcd_ && j - dump_start_ >= dump_cycles_) {
            vcd_->close();
            vcd_.reset();
            dump_done_ = true;
            return true;
        }
        return false;
    }

    std::string                   dump_path_;
    int                           dump_cycles_ = 0;
    int                           dump_start_  = -1;
    bool                          dump_done_   = false;
    double                        fall_at_     = -1;
    std::unique_ptr<VerilatedVcdC> vcd_;
#endif

public:
    bool                              loaded_ = true;

private:
    Setup                             setup_;
    Table                             table_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl>        dut_;
    std::mt19937                      random_;
    Flicker                           flicker_{0, 0, 0};
    double                            f_target_   = 0;
    double                            lsb_        = 0;
    double                            g_true_     = 0;
    double                            f_now_      = 0;
    double                            time_       = 0;
    double                            phase_      = 0;
    double                            next_phase_ = 0;
    Cycle                             last_{};
    std::vector<double>               edge_time_;
    std::vector<double>               edge_phase_;
    std::vector<double>               edge_freq_;
    std::vector<double>               edge_high_;
};

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

int passed = 0;
int failed = 0;

void report(bool pass, const std::string& name, const std::string& detail) {
    std::printf("%s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
    (pass ? passed : failed)++;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char    text[1024];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// Mean DCO frequency error over [to - length, to), ppm
double frequency_ppm(const Result& result, int to, int length) {
    const auto& c = result.cycles;
    double f = (c[to - 1].phase - c[to - 1 - length].phase) / (length * T_REF);
    return (f / result.f_target - 1.0) * 1e6;
}

double mean_g(const Result& result, int from, int length) {
    double sum = 0;
    for (int j = from; j < from + length; j++)
        sum += result.cycles[j].g;
    return sum / length;
}

int first_cycle(const Result& result, int from, bool (*test)(const Cycle&)) {
    for (size_t j = from; j < result.cycles.size(); j++)
        if (test(result.cycles[j]))
            return static_cast<int>(j);
    return -1;
}

// Largest |skew| over a window, infinite when a divider edge went missing
double worst_skew(const Result& result, int from) {
    double worst = 0;
    for (size_t j = from; j < result.cycles.size(); j++)
        worst = std::max(worst, std::fabs(result.cycles[j].skew));
    return worst;
}

// Linearised bandwidth of the bang-bang loop from its own detector statistics,
// f_c = sqrt(2/pi) / sigma_t * s * f_ref / 2 pi with the step s = alpha K_DCO / (f f_ref),
// and f_3dB = 1.6 f_c for the integral zero and a latency of two cycles.
double bandwidth(const Result& result, int from, double* sigma_out = nullptr, double* r1_out = nullptr) {
    const auto& c = result.cycles;
    double mean = 0, square = 0;
    int    changes = 0;
    int    n = static_cast<int>(c.size()) - from;
    for (size_t j = from; j < c.size(); j++) {
        mean += c[j].skew;
        square += c[j].skew * c[j].skew;
        if (j > static_cast<size_t>(from) && c[j].bb != c[j - 1].bb)
            changes++;
    }
    mean /= n;
    double sigma = std::sqrt(std::max(square / n - mean * mean, 1e-30));
    double fb    = 0;
    for (size_t j = from; j < c.size(); j++)
        fb += c[j].fb;
    fb /= n;
    int    cb    = c.back().cb;
    double kdco  = result.table.gain(cb, std::max(0, static_cast<int>(fb) - 32),
                                     std::min(1023, static_cast<int>(fb) + 32));
    double alpha = c.back().alpha / 32.0;
    double f_c   = std::sqrt(2.0 / M_PI) / sigma * alpha * kdco / result.f_target / (2 * M_PI);
    if (sigma_out)
        *sigma_out = sigma;
    if (r1_out)
        *r1_out = 1.0 - 2.0 * changes / (n - 1);
    return 1.6 * f_c;
}

// Mean square of Σ(2bb - 1) over 64-cycle blocks, divided by 64
double spread(const Result& result, int from) {
    double total = 0;
    int    blocks = 0;
    for (size_t start = from; start + 64 <= result.cycles.size(); start += 64, blocks++) {
        int sum = 0;
        for (int k = 0; k < 64; k++)
            sum += result.cycles[start + k].bb ? 1 : -1;
        total += sum * sum;
    }
    return total / blocks / 64;
}

// Closed-loop transfer from the ring's own noise. The kicks n(j) are white,
// and the DCO's time increments follow them through the error transfer
// 1 - H, so H = 1 - <dX N*> / <|N|^2>, averaged over Hann-windowed segments.
// f_3dB is where |H| last falls through 0.707, interpolated in log frequency.
double measured_bandwidth(const Result& result, int from, double* peak = nullptr) {
    const double tones[] = {0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 10e6, 12e6, 16e6};
    constexpr int TONES   = 12;
    constexpr int SEGMENT = 2048;
    const auto&   c       = result.cycles;
    double        h[TONES];
    double        top     = 0;
    for (int i = 0; i < TONES; i++) {
        double cross_re = 0, cross_im = 0, power = 0;
        for (size_t start = from; start + SEGMENT <= c.size(); start += SEGMENT) {
            double x_re = 0, x_im = 0, n_re = 0, n_im = 0;
            for (int k = 0; k < SEGMENT; k++) {
                size_t j    = start + k;
                double step = T_REF - (c[j].phase - c[j - 1].phase) / result.f_target;
                double hann = 0.5 - 0.5 * std::cos(2 * M_PI * k / SEGMENT);
                double w    = 2 * M_PI * tones[i] * k * T_REF;
                x_re += hann * step * std::cos(w);
                x_im -= hann * step * std::sin(w);
                n_re += hann * c[j].kick * std::cos(w);
                n_im -= hann * c[j].kick * std::sin(w);
            }
            cross_re += x_re * n_re + x_im * n_im;
            cross_im += x_im * n_re - x_re * n_im;
            power += n_re * n_re + n_im * n_im;
        }
        h[i] = std::hypot(1.0 - cross_re / power, -cross_im / power);
        top  = std::max(top, h[i]);
        if (std::getenv("LOGIC_TONES"))
            std::printf("tone %.1f MHz |H| %.3f\n", tones[i] / 1e6, h[i]);
    }
    if (peak)
        *peak = top;
    for (int i = TONES - 1; i > 0; i--)
        if (h[i] < M_SQRT1_2 && h[i - 1] >= M_SQRT1_2) {
            double u = (h[i - 1] - M_SQRT1_2) / (h[i - 1] - h[i]);
            return std::exp(std::log(tones[i - 1]) + u * (std::log(tones[i]) - std::log(tones[i - 1])));
        }
    return h[0] < M_SQRT1_2 ? 0 : INFINITY;
}

// -----------------------------------------------------------------------------
// Preset-start cases
// -----------------------------------------------------------------------------

Setup preset(const std::string& name, int n_int, int frac, double g_start, int mu, int cycles) {
    Setup setup;
    setup.name        = name;
    setup.n_int       = n_int;
    setup.frac        = frac;
    setup.cold        = false;
    setup.trim        = false;
    setup.g_start     = g_start;
    setup.mu          = mu;
    setup.mu_start    = mu;
    setup.mu_cycles   = 0;
    setup.gear_top    = 3;
    setup.gear_cycles = 400;
    setup.alpha       = 1.0;
    setup.beta        = 0.0156;
    setup.fb_offset   = 4.0;
    setup.cycles      = cycles;
    return setup;
}

void check_residue(const Setup& setup, int window) {
    Result result = Loop(setup).run();
    int    from   = setup.cycles - window;
    double lsb    = setup.corner.dtc_lsb;

    double mean = 0;
    for (int j = from; j < setup.cycles; j++)
        mean += result.cycles[j].cancel;
    mean /= window;

    double worst   = 0;
    int    worst_a = 0;
    for (int j = from; j < setup.cycles; j++) {
        double residue = std::fabs(result.cycles[j].cancel - mean) / lsb;
        if (!std::isfinite(residue) || residue > worst) {
            worst   = residue;
            worst_a = result.cycles[j].a_used;
        }
    }
    double skew = worst_skew(result, from);
    report(worst <= 1.0 && skew < 20e-12, setup.name + " residue",
           format("worst residue %.3f LSB at a = %d, g %.2f against %.2f, |skew| <= %.2f ps",
                  worst, worst_a, result.cycles.back().g, result.g_true, skew * 1e12));

    // The modulus must average to the fraction over the window.
    double p_mean = 0;
    for (int j = from; j < setup.cycles; j++)
        p_mean += result.cycles[j].p;
    p_mean /= window;
    double p_error = p_mean - (ratio(setup) - 16.0);
    report(std::fabs(p_error) < 1.0 / window + 1e-4, setup.name + " modulus",
           format("mean p %.5f, error %.5f", p_mean, p_error));
}

void check_lms(const Setup& setup, int window) {
    Result result = Loop(setup).run();
    int    from   = setup.cycles - window;

    double worst = 0;
    for (int j = from; j < setup.cycles; j++)
        worst = std::max(worst, std::fabs(result.cycles[j].g / result.g_true - 1.0));
    double skew = worst_skew(result, from);

    int settled = setup.cycles;
    while (settled > 0 && std::fabs(result.cycles[settled - 1].g / result.g_true - 1.0) <= 0.02)
        settled--;
    std::string since = settled < setup.cycles ? format("within 2 %% from cycle %d", settled)
                                               : std::string("never within 2 %");
    report(worst <= 0.02 && std::isfinite(skew), setup.name + " LMS",
           format("g from %.2f to %.2f against %.2f, worst error %.3f %% over the last %d cycles, %s",
                  result.g_preset / 256.0, result.cycles.back().g, result.g_true, worst * 100.0,
                  window, since.c_str()));
}

// A cycle whose divider program differs from n_int plus the carry carries a
// step of the near-integer shift.
bool shifted(const Setup& setup, const Cycle& cycle) {
    return cycle.p != setup.n_int - 16 + (cycle.carry ? 1 : 0);
}

// Last cycle with a step of the shift, -1 for none
int last_shift(const Setup& setup, const Result& result) {
    for (int j = static_cast<int>(result.cycles.size()) - 1; j >= 0; j--)
        if (shifted(setup, result.cycles[j]))
            return j;
    return -1;
}

// Cycle from which the shift is known to have stopped. A run of equal bits
// of its 15-bit sequence, up to 15 long, moves p nowhere, and the LMS pairs
// bb with the shift two edges back, so the stop is taken 20 cycles after the
// last step.
int shift_stopped(const Setup& setup, const Result& result) {
    int last = last_shift(setup, result);
    return last < 0 ? -1 : last + 20;
}

// First accumulator wrap after the modulator's start, -1 for none
int first_wrap(const Setup& setup, const Result& result) {
    bool usual = setup.frac >= 32768;
    for (size_t j = 8; j < result.cycles.size(); j++)
        if (result.cycles[j].carry != usual && result.cycles[j].state >= ACQUIRE)
            return static_cast<int>(j);
    return -1;
}

int g_moves(const Result& result, int from) {
    int moves = 0;
    for (size_t j = std::max(from, 1); j < result.cycles.size(); j++)
        moves += result.cycles[j].g != result.cycles[j - 1].g;
    return moves;
}

void check_integer(const Setup& setup, int settle) {
    Result result = Loop(setup).run();

    int    stopped = shift_stopped(setup, result);
    int    moved   = g_moves(result, stopped);
    double g_held  = result.cycles.back().g;
    report(stopped > 0 && stopped < setup.cycles - 1024 && moved == 0 && !result.cycles.back().cal_fail,
           setup.name + " LMS frozen",
           format("shift stopped at cycle %d, g held at %.2f against %.2f (%.2f %%) from preset %.2f, "
                  "moved %d times after, cal_fail %d", stopped, g_held, result.g_true,
                  (g_held / result.g_true - 1.0) * 100, result.g_preset / 256.0, moved,
                  result.cycles.back().cal_fail));

    double skew = worst_skew(result, settle);
    report(skew < 20e-12, setup.name + " lock held",
           format("|skew| <= %.2f ps after cycle %d", skew * 1e12, settle));

    // A rising DCO needs a falling fine code to hold the ratio. The code is
    // averaged over 256 cycles at each end, which removes its dither.
    int    last     = setup.cycles - 256;
    int    cb       = result.cycles.back().cb;
    double kdco     = result.table.gain(cb, 0, 1023);
    double expected = -setup.drift * (last - settle) / setup.cycles * result.f_target / kdco;
    double tracked  = 0;
    for (int j = 0; j < 256; j++)
        tracked += (result.cycles[last + j].fb - result.cycles[settle + j].fb) / 256.0;
    report(std::fabs(tracked - expected) <= 6.0, setup.name + " drift tracked",
           format("fb moved %.1f LSB, drift needs %.1f", tracked, expected));
}

// g from its preset near an integer, within 2 % over the 256 cycles after the
// shift stopped, with g held from there on. The accumulator is held while g
// trains, so the first wrap must come after the last step of the shift.
void check_near(const Setup& setup) {
    Result result = Loop(setup).run();

    int wrap    = first_wrap(setup, result);
    int last    = last_shift(setup, result);
    int stopped = shift_stopped(setup, result);
    int end     = std::min(stopped + 256, setup.cycles);
    int moved   = g_moves(result, stopped);

    double worst = stopped > 0 ? 0 : INFINITY;
    for (int j = std::max(stopped, 0); j < end; j++)
        worst = std::max(worst, std::fabs(result.cycles[j].g / result.g_true - 1.0));
    double skew = stopped > 0 && stopped < setup.cycles ? worst_skew(result, stopped) : INFINITY;
    report(worst <= 0.02 && stopped > 0 && end == stopped + 256 && (wrap < 0 || wrap > last) && moved == 0
               && !result.cycles.back().cal_fail,
           setup.name + " trained",
           format("g from %.2f to %.2f against %.2f, worst error %.3f %% over cycles %d to %d, shift "
                  "stopped at cycle %d, first wrap %s, g moved %d times after, |skew| <= %.2f ps after, "
                  "cal_fail %d",
                  result.g_preset / 256.0, result.cycles.back().g, result.g_true, worst * 100, stopped, end,
                  stopped, wrap < 0 ? "none" : format("at cycle %d", wrap).c_str(), moved, skew * 1e12,
                  result.cycles.back().cal_fail));
}

// -----------------------------------------------------------------------------
// Cold starts and sequences
// -----------------------------------------------------------------------------

constexpr int CYCLES_20US = 5000;

std::string microseconds(int cycle) {
    return cycle < 0 ? std::string("never") : format("%.2f us", cycle * T_REF * 1e6);
}

// Cycle from which the lock flag stays high to the end of the run, -1 when
// the run ends with it low
int flag_from(const Result& result, int from) {
    int size = static_cast<int>(result.cycles.size());
    int j    = size;
    while (j > from && result.cycles[j - 1].lock)
        j--;
    return j == size ? -1 : j;
}

// Window end from which the frequency stays within a limit, 256-cycle
// windows judged every 64 cycles, -1 when the last window misses
int ppm_from(const Result& result, int first_end, double limit) {
    int settled = -1;
    for (int end = first_end; end <= static_cast<int>(result.cycles.size()); end += 64) {
        if (std::fabs(frequency_ppm(result, end, 256)) > limit)
            settled = -1;
        else if (settled < 0)
            settled = end;
    }
    return settled;
}

// Cycle from which g stays within a fraction of a value, -1 when the last
// cycle misses
int g_from(const Result& result, int from, double value, double tolerance) {
    int size = static_cast<int>(result.cycles.size());
    int j    = size;
    while (j > from && std::fabs(result.cycles[j - 1].g / value - 1.0) <= tolerance)
        j--;
    return j == size ? -1 : j;
}

int flag_falls(const Result& result, int from) {
    int falls = 0;
    for (size_t j = std::max(from, 1); j < result.cycles.size(); j++)
        falls += result.cycles[j - 1].lock && !result.cycles[j].lock;
    return falls;
}

bool any_cal_fail(const Result& result) {
    return first_cycle(result, 0, [](const Cycle& x) { return x.cal_fail; }) >= 0;
}

// Lock as the SoC sees it, by 20 us from reset: the later of the flag's last
// rise with the flag high to the end, and the times from which the frequency
// stays within 50 ppm and g within 2 % of its final value
Result check_cold(Setup setup) {
    setup.cycles = 9000;
    Result result = Loop(setup).run();
    if (!result.loaded) {
        report(false, setup.name + " cold start", "band table tests/cases/dco_bands_" + setup.corner.name +
               ".csv missing or garbled");
        return result;
    }
    const auto& c = result.cycles;

    double g_final   = mean_g(result, setup.cycles - 1024, 1024);
    int    flag      = flag_from(result, 0);
    int    frequency = ppm_from(result, 320, 50);
    int    gain      = g_from(result, 0, g_final, 0.02);
    int    locked    = (flag < 0 || frequency < 0 || gain < 0) ? -1 : std::max({flag, frequency, gain});
    int    rise      = first_cycle(result, 0, [](const Cycle& x) { return x.lock; });
    int    track     = first_cycle(result, 0, [](const Cycle& x) { return x.state == TRACK; });
    bool   fail      = any_cal_fail(result);

    // The latest of the three sets the lock time
    const char* setter = (flag < 0 || flag == locked)           ? "the flag"
                       : (frequency < 0 || frequency == locked) ? "50 ppm" : "g";
    report(locked >= 0 && locked <= CYCLES_20US && !fail, setup.name + " cold start",
           format("lock at %s set by %s, from the flag at %s, 50 ppm at %s and g within 2 %% at %s, flag fell %d "
                  "times after its first rise, track at %s, g final %.2f (%+.2f %% on the DTC's), cb %d, "
                  "alpha %.3f LSB, cal_fail %d",
                  microseconds(locked).c_str(), setter, microseconds(flag).c_str(),
                  microseconds(frequency).c_str(), microseconds(gain).c_str(), rise < 0 ? 0 : flag_falls(result, rise),
                  microseconds(track).c_str(), g_final, (g_final / result.g_true - 1.0) * 100, c.back().cb,
                  c.back().alpha / 32.0, fail));
    return result;
}

// Near an integer g can hold an untrained preset past the end of a cold
// start, where its own final value says nothing, so it is judged against the
// DTC's gain as well.
void check_dtc_gain(const Setup& setup, const Result& result) {
    if (!result.loaded)
        return;
    int gain = g_from(result, 0, result.g_true, 0.02);
    int at   = CYCLES_20US - 1;
    report(gain >= 0 && gain <= CYCLES_20US, setup.name + " gain at 20 us",
           format("g within 2 %% of the DTC's %.2f from %s, g %.2f at 20 us (%+.2f %%), %.2f at the end",
                  result.g_true, microseconds(gain).c_str(), result.cycles[at].g,
                  (result.cycles[at].g / result.g_true - 1.0) * 100, result.cycles.back().g));
}

// Beyond 1/32 of an integer the modulator must never shift, and within it
// the shift must stop once g is trained, by the last 2048 cycles of the run.
void check_no_shift(Setup setup) {
    setup.cycles = 9000;
    Result result = Loop(setup).run();
    auto looping = [](const Cycle& cycle) {
        return cycle.state == ACQUIRE || cycle.state == LMS || cycle.state == TRACK;
    };
    int  increment = setup.frac >= 32768 ? 65536 - setup.frac : setup.frac;
    bool zone      = increment < 2048;

    // The first edge in acquire still loads p for the gain count's modulus.
    int steps = 0, late = 0, running = 0;
    for (size_t j = 1; j < result.cycles.size(); j++)
        if (looping(result.cycles[j]) && looping(result.cycles[j - 1])) {
            running++;
            steps += shifted(setup, result.cycles[j]);
            late += shifted(setup, result.cycles[j]) && j >= result.cycles.size() - 2048;
        }
    report((zone ? late == 0 : steps == 0) && running > 4000, setup.name + " no shift",
           format("%d of %d cycles in acquire, lms and track with p other than n_int plus the carry, "
                  "%d in the last 2048 cycles (%s)", steps, running, late,
                  zone ? "training zone" : "beyond the training zone"));
}

void check_cal_fail(Setup setup) {
    setup.cycles = 6000;
    Result result = Loop(setup).run();
    int failed_at = first_cycle(result, 0, [](const Cycle& x) { return x.cal_fail; });
    int locked    = first_cycle(result, 0, [](const Cycle& x) { return x.lock; });
    report(failed_at >= 0 && locked < 0, setup.name + " calibration failure",
           format("cal_fail at %.2f us, lock %s, cause %d, cb %d, fb %d",
                  failed_at * T_REF * 1e6, locked < 0 ? "never" : "raised", result.status >> 12,
                  result.cycles.back().cb, result.cycles.back().fb));
}

void check_monitor(Setup setup) {
    setup.cycles     = 26000;
    setup.monitor_at = 9000;
    Result result = Loop(setup).run();
    const auto& c = result.cycles;

    double g_before = mean_g(result, setup.monitor_at - 1024, 1024);
    double g_after  = mean_g(result, setup.cycles - 1024, 1024);
    bool   low      = true;
    int    back     = first_cycle(result, setup.monitor_at + 2, [](const Cycle& x) { return x.state == ACQUIRE; });
    int    relock   = first_cycle(result, setup.monitor_at + 2, [](const Cycle& x) { return x.lock; });
    for (int j = setup.monitor_at + 2; j < (relock < 0 ? setup.cycles : relock); j++)
        low = low && !c[j].lock;
    bool was_locked = c[setup.monitor_at - 1].lock;
    double ppm = back >= 0 && back + 1024 < setup.cycles ? frequency_ppm(result, back + 1024, 256) : 1e9;

    // Relocked as the SoC sees it: the flag high from relock to the end, within 20 us of the return
    int falls = 0;
    for (int j = std::max(relock, 1); relock >= 0 && j < setup.cycles; j++)
        falls += c[j - 1].lock && !c[j].lock;
    bool in_time = relock >= 0 && back >= 0 && relock - back <= CYCLES_20US && falls == 0;

    int    cb     = c[setup.monitor_at - 1].cb;
    double step   = result.table.gain(cb, 256, 768);
    double read   = result.monitor_step * 16 * F_REF / (4096.0 * 512.0);
    report(was_locked && back >= 0 && low && in_time && std::fabs(g_after / g_before - 1.0) <= 0.005,
           setup.name + " monitor",
           format("lock before %d, low until relock %d, back in acquire after %.2f us, relock %.2f us "
                  "after return, flag fell %d times after, %.1f ppm 4 us after return, mean g %.3f before "
                  "and %.3f after (%.3f %%)",
                  was_locked, low, (back - setup.monitor_at) * T_REF * 1e6,
                  relock < 0 ? -1.0 : (relock - back) * T_REF * 1e6, falls, ppm, g_before, g_after,
                  (g_after / g_before - 1.0) * 100));
    report(std::fabs(read / step - 1.0) <= 0.03 && !(result.status & 0x80), setup.name + " monitor step",
           format("mon_step %d reads %.1f kHz per LSB against the table's %.1f kHz (%.2f %%)",
                  result.monitor_step, read / 1e3, step / 1e3, (read / step - 1.0) * 100));
}

void check_held(Setup setup) {
    Result result = Loop(setup).run();
    int locked = first_cycle(result, 0, [](const Cycle& x) { return x.lock; });
    double ppm = frequency_ppm(result, setup.cycles, 4096);
    report(locked < 0, setup.name + " no false lock",
           format("filter held %.1f ppm off for %d cycles, lock %s", ppm, setup.cycles,
                  locked < 0 ? "never raised" : format("raised at cycle %d", locked).c_str()));
}

void check_jump(Setup setup) {
    setup.cycles  = 11000;
    setup.jump_at = 9000;
    Result result = Loop(setup).run();
    bool was  = result.cycles[setup.jump_at - 1].lock;
    int  lost = first_cycle(result, setup.jump_at, [](const Cycle& x) { return !x.lock; });
    report(was && lost >= 0 && lost - setup.jump_at <= 1100, setup.name + " loss of lock",
           format("lock before %d, lock low %d cycles after a %.1f %% jump", was,
                  lost < 0 ? -1 : lost - setup.jump_at, setup.jump * 100));
}

// DCO frequency step in track, relocked as the SoC sees it within 20 us
// with g kept
void check_step(Setup setup) {
    setup.cycles  = 17000;
    setup.jump_at = 9000;
    setup.jump    = 0.001;
    Result result = Loop(setup).run();
    const auto& c    = result.cycles;
    int         step = setup.jump_at;

    bool   was_locked = c[step - 1].lock && c[step - 1].state == TRACK;
    double peak_64 = 0, peak_256 = 0;
    for (int end = step + 1; end <= setup.cycles; end++) {
        peak_64  = std::max(peak_64, std::fabs(frequency_ppm(result, end, 64)));
        peak_256 = std::max(peak_256, std::fabs(frequency_ppm(result, end, 256)));
    }
    int flag      = flag_from(result, step);
    int frequency = ppm_from(result, step + 64, 50);
    int relock    = (flag < 0 || frequency < 0) ? -1 : std::max(flag, frequency) - step;
    int fell      = first_cycle(result, step, [](const Cycle& x) { return !x.lock; });
    int lowest    = TRACK;
    for (int j = step; j < setup.cycles; j++)
        lowest = std::min(lowest, c[j].state);

    double g_before = mean_g(result, step - 1024, 1024);
    double g_after  = mean_g(result, setup.cycles - 1024, 1024);
    double g_change = g_after / g_before - 1.0;
    std::string flag_text = fell < 0 ? std::string("flag stayed high")
                                     : format("flag fell %s after the step and %d times in all",
                                              microseconds(fell - step).c_str(), flag_falls(result, step));
    report(was_locked && relock >= 0 && relock <= CYCLES_20US && std::fabs(g_change) <= 0.005,
           setup.name + " DCO step",
           format("%.1f %% step at %s, locked in track before %d, peak error %.0f ppm over 64 cycles and "
                  "%.0f ppm over 256, relocked %s after (flag %s, 50 ppm %s), %s, lowest state %d, "
                  "mean g %.3f before and %.3f at the end (%+.3f %%)",
                  setup.jump * 100, microseconds(step).c_str(), was_locked, peak_64, peak_256,
                  microseconds(relock).c_str(), microseconds(flag < 0 ? -1 : flag - step).c_str(),
                  microseconds(frequency < 0 ? -1 : frequency - step).c_str(), flag_text.c_str(), lowest,
                  g_before, g_after, g_change * 100));
}

// The dither sign is independent of a, so g must settle where it does
// without it, and the decisions must stay balanced.
void check_dither(Setup setup, int from) {
    Setup plain  = setup;
    plain.dither = 0;
    Result with    = Loop(setup).run();
    Result without = Loop(plain).run();
    int    length  = setup.cycles - from;
    double g_with  = mean_g(with, from, length);
    double g_plain = mean_g(without, from, length);
    int    sum     = 0;
    for (int j = from; j < setup.cycles; j++)
        sum += with.cycles[j].bb ? 1 : -1;
    double balance = double(sum) / length;
    report(std::fabs(g_with / g_plain - 1.0) <= 0.002 && std::fabs(balance) <= 0.01,
           setup.name + " dither bias",
           format("mean g %.3f with the dither and %.3f without (%.3f %%), mean 2bb - 1 %.4f, alpha %.3f "
                  "and %.3f LSB", g_with, g_plain, (g_with / g_plain - 1.0) * 100, balance,
                  with.cycles.back().alpha / 32.0, without.cycles.back().alpha / 32.0));
}

// The loss statistic of pll_lock from a bb record: window sums of four
// 256-cycle quarters from a start, each less the running mean of the sums
// before it, the mean held in 2^-6 and starting from zero. Only the windows
// that begin at or after `from` are kept.
constexpr int MEAN_SHIFT = 6;

struct Windows {
    std::vector<double> sums;
    std::vector<double> deviations;
    std::vector<int>    starts;
};

Windows loss_windows(const Result& result, int start, int from) {
    Windows            windows;
    std::vector<int>   quarters;
    long               level = 0;
    const auto&        c     = result.cycles;
    for (int begin = start; begin + 256 <= static_cast<int>(c.size()); begin += 256) {
        int sum = 0;
        for (int j = begin; j < begin + 256; j++)
            sum += c[j].bb ? 1 : -1;
        quarters.push_back(sum);
        size_t k = quarters.size();
        if (k < 4)
            continue;
        int  window    = quarters[k - 1] + quarters[k - 2] + quarters[k - 3] + quarters[k - 4];
        long mean      = static_cast<long>(std::floor(level / double(1 << MEAN_SHIFT)));
        long deviation = window - mean;
        level += deviation;
        if (begin - 768 >= from) {
            windows.sums.push_back(window);
            windows.deviations.push_back(static_cast<double>(deviation));
            windows.starts.push_back(begin - 768);
        }
    }
    return windows;
}

double mean_of(const std::vector<double>& values) {
    return values.empty() ? 0 : std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

double rms_of(const std::vector<double>& values) {
    double square = 0;
    for (double value : values)
        square += value * value;
    return values.empty() ? 0 : std::sqrt(square / values.size());
}

void check_steady(Setup setup, int from) {
    Result result = Loop(setup).run();
    int  locked = first_cycle(result, 0, [](const Cycle& x) { return x.lock; });
    int  drops  = 0;
    for (int j = std::max(locked, from); locked >= 0 && j < setup.cycles; j++)
        drops += !result.cycles[j].lock;
    double sigma = 0, r1 = 0;
    double f3    = bandwidth(result, setup.cycles - 8192, &sigma, &r1);
    report(locked >= 0 && locked <= from && drops == 0 && !(result.status & 0x200),
           setup.name + " no false loss of lock",
           format("lock at %.2f us, %d cycles low over %.0f us after %.0f us, sigma_t %.2f ps, r1 %.3f, "
                  "f_3dB %.2f MHz estimated", locked * T_REF * 1e6, drops, (setup.cycles - from) * T_REF * 1e6,
                  from * T_REF * 1e6, sigma * 1e12, r1, f3 / 1e6));

    // Window sums and the loss statistic, the mean started at the lock flag
    if (locked < 0)
        return;
    Windows windows = loss_windows(result, locked, from);
    double  largest = 0;
    for (double deviation : windows.deviations)
        largest = std::max(largest, std::fabs(deviation));
    std::printf("lock statistics %s: window sum mean %.1f, rms %.1f; less its running mean rms %.1f, largest "
                "%.0f in %zu windows\n", setup.name.c_str(), mean_of(windows.sums), rms_of(windows.sums),
                rms_of(windows.deviations), largest, windows.deviations.size());
}

// Fine gain of the table at the mean code from a cycle on
double kdco_near(const Result& result, int from) {
    double fb = 0;
    for (size_t j = from; j < result.cycles.size(); j++)
        fb += result.cycles[j].fb;
    fb /= result.cycles.size() - from;
    return result.table.gain(result.cycles.back().cb, std::max(0, static_cast<int>(fb) - 32),
                             std::min(1023, static_cast<int>(fb) + 32));
}

void check_bandwidth(Setup setup, int from) {
    Result result = Loop(setup).run();
    double sigma = 0, r1 = 0;
    double estimate = bandwidth(result, from, &sigma, &r1);
    double peak     = 0;
    double f3       = measured_bandwidth(result, from, &peak);
    report(f3 >= 2e6 && f3 <= 10e6 && peak <= std::pow(10.0, 3.0 / 20) && result.cycles.back().lock,
           setup.name + " trimmed bandwidth",
           format("f_3dB %.2f MHz measured, %.2f MHz estimated, peak %.2f dB, alpha %.3f LSB, "
                  "alpha K_DCO %.0f kHz, rho %.3f, kdco_count %d, sigma_t %.2f ps, r1 %.3f, lock %d",
                  f3 / 1e6, estimate / 1e6, 20 * std::log10(peak), result.cycles.back().alpha / 32.0,
                  result.cycles.back().alpha / 32.0 * kdco_near(result, from) / 1e3, result.rho_sum / 2048.0,
                  result.kdco_count, sigma * 1e12, r1, result.cycles.back().lock));
}

// Loop-gain calibration at low detector-side noise: lock by 20 us, the
// calibration settled by a fixed cycle with no coarse step after it to the
// end of the run, and alpha there within 25 % of the value that puts f_c at
// its target for the loop's own sigma_t. Settled is read as in the model: the
// first long window (2048 cycles after the update before it) that moves alpha
// by 1/32 or less.
constexpr int    SETTLE_BY   = 16384;
constexpr double TRIM_F_C    = 1767 * 1850.0;

void check_trim_settling(Setup setup, int hold) {
    setup.cycles = SETTLE_BY + hold;
    Result result = Loop(setup).run();
    const auto& c = result.cycles;

    // Lock
    double g_final   = mean_g(result, CYCLES_20US, 1024);
    int    rise      = first_cycle(result, 0, [](const Cycle& x) { return x.lock; });
    int    frequency = ppm_from(result, 320, 50);
    int    gain      = g_from(result, 0, g_final, 0.02);
    int    falls     = rise < 0 ? 0 : flag_falls(result, rise);
    int    locked    = (rise < 0 || frequency < 0 || gain < 0 || falls > 0) ? -1 : std::max({rise, frequency, gain});
    bool   fail      = any_cal_fail(result);
    report(locked >= 0 && locked <= CYCLES_20US && !fail, setup.name + " lock",
           format("lock at %s from the flag at %s, 50 ppm at %s and g within 2 %% at %s, flag fell %d times "
                  "in %.0f us, cal_fail %d", microseconds(locked).c_str(), microseconds(rise).c_str(),
                  microseconds(frequency).c_str(), microseconds(gain).c_str(), falls, setup.cycles * T_REF * 1e6,
                  fail));

    // Calibration updates, settling and coarse steps after it
    std::vector<int> updates;
    for (int j = 1; j < setup.cycles; j++)
        if (c[j].rho != c[j - 1].rho || c[j].alpha != c[j - 1].alpha)
            updates.push_back(j);
    auto fine = [&](int j) { return std::abs(c[j].alpha - c[j - 1].alpha) <= c[j - 1].alpha / 32.0 + 1; };
    int settled = -1;
    for (size_t k = 1; k < updates.size() && settled < 0; k++)
        if (updates[k] - updates[k - 1] >= 2040 && fine(updates[k]))
            settled = updates[k];
    int coarse = 0, last_coarse = -1;
    for (int j : updates)
        if (settled >= 0 && j > settled && !fine(j)) {
            coarse++;
            last_coarse = j;
        }
    report(settled >= 0 && settled <= SETTLE_BY && coarse == 0, setup.name + " calibration settles",
           format("settled at %s (cycle %d), %d coarse steps after it over %.0f us (last %s), %zu updates",
                  microseconds(settled).c_str(), settled, coarse, (setup.cycles - std::max(settled, 0)) * T_REF * 1e6,
                  microseconds(last_coarse).c_str(), updates.size()));

    // Alpha against the value that puts f_c at the target
    int    from     = std::max(settled, SETTLE_BY / 2);
    double sigma    = 0;
    bandwidth(result, from, &sigma);
    double kdco     = kdco_near(result, from);
    double expected = TRIM_F_C * 2 * M_PI * sigma * result.f_target / (std::sqrt(2.0 / M_PI) * kdco) * 32;
    int    lowest   = c[from].alpha, highest = c[from].alpha;
    for (int j = from; j < setup.cycles; j++) {
        lowest  = std::min(lowest, c[j].alpha);
        highest = std::max(highest, c[j].alpha);
    }
    report(lowest >= 0.75 * expected && highest <= 1.25 * expected, setup.name + " alpha",
           format("alpha %d to %d (1/32 LSB) from %s against %.1f for f_c %.2f MHz at sigma_t %.3f ps and "
                  "K_DCO %.0f kHz", lowest, highest, microseconds(from).c_str(), expected, TRIM_F_C / 1e6,
                  sigma * 1e12, kdco / 1e3));
}

void quiet_trim_case() {
    Setup setup;
    setup.name   = "ff quiet mix N=25.6";
    setup.corner = FF_QUIET;
    check_trim_settling(setup, 32768);
}

// Open trim sweep for choosing the r1 target: prints r1 and f_3dB by alpha
void sweep() {
    for (double noise : {0.5, 1.0, 2.0}) {
        for (double alpha : {0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0}) {
            Setup setup = preset("sweep", 25, 39322, 1.0, 64, 12000);
            setup.alpha       = alpha;
            setup.beta        = alpha * 10.0 / 512.0;
            setup.noise_scale = noise;
            setup.fb_offset   = 0;
            setup.cycles      = 4000 + 49152;
            Result result = Loop(setup).run();
            double sigma = 0, r1 = 0;
            double f3    = bandwidth(result, 4000, &sigma, &r1);
            double peak  = 0;
            double f3m   = measured_bandwidth(result, 4000, &peak);
            std::printf("sweep noise %.2f alpha %.2f: r1 %.3f, spread %.2f, sigma_t %.2f ps, f_3dB %.2f MHz estimated, "
                        "%.2f MHz measured, peak %.2f dB\n",
                        noise, alpha, r1, spread(result, 4000), sigma * 1e12, f3 / 1e6, f3m / 1e6,
                        20 * std::log10(peak));
        }
    }
}

// Trimmed from a cold start: ring noise 6 dB either side of nominal, then the
// budget's ring and detector-side mixes of each corner, and ss with its ring
// noise 6 dB up. The detector-side noise reaches the DCO increments without
// being part of the kicks that the transfer is taken against, so the mixes
// average four times as many segments.
void bandwidth_cases(int target, int dither) {
    for (double noise : {0.5, 1.0, 2.0}) {
        Setup setup;
        setup.name        = format("tt noise x%.1f", noise);
        setup.noise_scale = noise;
        setup.cycles      = 28000 + 49152;
        setup.trim_target = target;
        setup.dither      = dither;
        check_bandwidth(setup, 28000);
    }
    for (auto [corner, noise] : {std::pair{TT_MIX, 1.0}, std::pair{SS_MIX, 1.0}, std::pair{FF_MIX, 1.0},
                                 std::pair{SS_MIX, 2.0}}) {
        Setup setup;
        setup.name        = format("%s budget mix ring x%.1f", corner.name.c_str(), noise);
        setup.corner      = corner;
        setup.noise_scale = noise;
        setup.cycles      = 28000 + 4 * 49152;
        setup.trim_target = target;
        setup.dither      = dither;
        check_bandwidth(setup, 28000);
    }
}

// Trimmed after a preset start: the gains are loaded a factor of three low,
// and the calibration must scale them up as loaded, with beta over alpha kept
// within the quantisation of the scaled alpha.
void check_preset_trim(Setup setup, int from) {
    Result result = Loop(setup).run();
    double peak   = 0;
    double f3     = measured_bandwidth(result, from, &peak);
    int    alpha  = result.cycles.back().alpha;
    int    beta   = result.cycles.back().beta;
    double loaded = std::lround(setup.beta * 16384) / double(std::lround(setup.alpha * 32));
    double kept   = alpha > 0 ? double(beta) / alpha / loaded : 0;
    report(f3 >= 2e6 && f3 <= 10e6 && peak <= std::pow(10.0, 3.0 / 20) && result.cycles.back().lock &&
               std::fabs(kept - 1) <= 1.0 / alpha + 0.01 && alpha >= 2 * std::lround(setup.alpha * 32),
           setup.name + " trimmed after a preset start",
           format("f_3dB %.2f MHz measured, peak %.2f dB, alpha %.3f LSB from %.3f loaded, beta over alpha "
                  "%.3f of the loaded ratio, lock %d", f3 / 1e6, 20 * std::log10(peak), alpha / 32.0, setup.alpha,
                  kept, result.cycles.back().lock));
}

void preset_trim_cases() {
    for (const Corner& corner : {TT_MIX, SS_MIX}) {
        Setup setup  = preset(format("%s budget mix N=25.6 alpha/3", corner.name.c_str()), 25, 39322, 1.0, 64,
                              28000 + 4 * 49152);
        setup.corner = corner;
        setup.trim   = true;
        setup.alpha  = 0.375;
        setup.beta   = setup.alpha * 10.0 / 512.0;
        check_preset_trim(setup, 28000);
    }
}

// Flicker generator of the ff mix against its intended density over 2^21
// draws: the mean Hann periodogram, over each decade from 10 kHz to 10 MHz,
// against 2 sigma^2 / f_ref times corner / f, and the slope between the outer
// decades. The top decade sits 4 % low because the sections end at 30 MHz.
void check_flicker() {
    constexpr int SIZE   = 1 << 21;
    const Corner& corner = FF_MIX;
    Flicker       flicker(corner.ring_noise, corner.flicker, SEED);
    std::vector<std::complex<double>> x(SIZE);
    double window = 0;
    for (int n = 0; n < SIZE; n++) {
        double hann = 0.5 - 0.5 * std::cos(2.0 * M_PI * n / SIZE);
        x[n] = hann * flicker.next();
        window += hann * hann;
    }
    fft(x);

    double level = 2.0 * corner.ring_noise * corner.ring_noise / F_REF * corner.flicker;
    double ratio[3];
    for (int decade = 0; decade < 3; decade++) {
        double low = 1e4 * std::pow(10.0, decade), sum = 0;
        int    bins = 0;
        for (int k = static_cast<int>(std::ceil(low * SIZE / F_REF)); k < 10 * low * SIZE / F_REF; k++, bins++)
            sum += 2.0 * std::norm(x[k]) / (F_REF * window) * (k * F_REF / SIZE) / level;
        ratio[decade] = sum / bins;
    }
    double slope = -1.0 + std::log10(ratio[2] / ratio[0]) / 2;
    bool   level_ok = true;
    for (double r : ratio)
        level_ok = level_ok && std::fabs(10 * std::log10(r)) <= 1.0;
    report(level_ok && std::fabs(slope + 1.0) <= 0.05, "ff mix flicker density",
           format("density over its target %.3f, %.3f and %.3f in the decades from 10 kHz, 100 kHz and 1 MHz, "
                  "slope %.3f against -1, corner %.0f kHz, white %.4f ps", ratio[0], ratio[1], ratio[2], slope,
                  corner.flicker / 1e3, corner.ring_noise * 1e12));
}

// -----------------------------------------------------------------------------
// Lock statistics
// -----------------------------------------------------------------------------

// One judgement every 256-cycle quarter
constexpr double JUDGEMENTS_PER_HOUR = F_REF / 256 * 3600;

// Magnitudes beyond each threshold, counted and as a Gaussian false-alarm
// rate from the rms about zero
void print_upper(const std::string& label, const std::vector<double>& values,
                 std::initializer_list<int> thresholds) {
    double largest = 0;
    for (double value : values)
        largest = std::max(largest, std::fabs(value));
    double rms = rms_of(values);
    std::printf("%s: %zu samples, mean %.2f, rms %.2f, largest %.0f\n", label.c_str(), values.size(),
                mean_of(values), rms, largest);
    std::printf("  %9s  %8s  %10s  %10s\n", "above", "count", "Gaussian P", "per hour");
    for (int threshold : thresholds) {
        long   count = std::count_if(values.begin(), values.end(),
                                     [threshold](double v) { return std::fabs(v) > threshold; });
        double p     = std::erfc(threshold / (rms * M_SQRT2));
        std::printf("  %9d  %8ld  %10.3g  %10.3g\n", threshold, count, p, p * JUDGEMENTS_PER_HOUR);
    }
}

// Counts below each threshold, and the Gaussian lower tail from the mean and
// standard deviation
void print_lower(const std::string& label, const std::vector<double>& values,
                 std::initializer_list<int> thresholds) {
    double sum = 0, square = 0, smallest = INFINITY;
    for (double value : values) {
        sum += value;
        square += value * value;
        smallest = std::min(smallest, value);
    }
    double mean      = sum / values.size();
    double deviation = std::sqrt(std::max(square / values.size() - mean * mean, 0.0));
    std::printf("%s: %zu samples, mean %.1f, standard deviation %.2f, smallest %.0f\n", label.c_str(),
                values.size(), mean, deviation, smallest);
    std::printf("  %9s  %8s  %10s  %10s\n", "below", "count", "Gaussian P", "per hour");
    for (int threshold : thresholds) {
        long   count = std::count_if(values.begin(), values.end(),
                                     [threshold](double v) { return v < threshold; });
        double p     = 0.5 * std::erfc((mean - threshold) / (deviation * M_SQRT2));
        std::printf("  %9d  %8ld  %10.3g  %10.3g\n", threshold, count, p, p * JUDGEMENTS_PER_HOUR);
    }
}

// Window statistics in track for the lock and loss thresholds, with the
// ring's flicker and a warming die: 1024-cycle windows slid by 256 cycles,
// their sums less the running mean as pll_lock forms it, the two-quarter
// pairs of the lock test and the quarters. Each record joins eight runs of
// 2^17 cycles in track, because the ramp would carry one long run past the
// fine bank's end within about 2 ms. The mean starts at cycle 12,000 and
// settles over four time constants before a run's record begins.
void lock_statistics() {
    constexpr int START  = 12000;
    constexpr int SETTLE = 256 << (MEAN_SHIFT + 2);
    constexpr int LENGTH = 1 << 17;
    constexpr int RUNS   = 8;
    for (auto [corner, noise, mix] : {std::tuple{TT_MIX, 1.0, "budget"}, std::tuple{SS_MIX, 1.0, "budget"},
                                      std::tuple{FF_MIX, 1.0, "budget"}, std::tuple{TT_MIX, 2.0, "budget"},
                                      std::tuple{SS_MIX, 2.0, "budget"}, std::tuple{FF_MIX, 2.0, "budget"},
                                      std::tuple{FF_QUIET, 1.0, "quiet"}, std::tuple{FF_QUIET, 2.0, "quiet"}}) {
        std::string         name = format("%s %s mix ring x%.1f warming N=25.6", corner.name.c_str(), mix, noise);
        std::vector<double> sums, deviations, toggles, pairs, quarters, drifts;
        int                 out_of_track = 0, falls = 0;
        uint32_t            seeds[RUNS];
        for (uint32_t run = 0; run < RUNS; run++) {
            Setup setup;
            setup.name        = name;
            setup.corner      = corner;
            setup.noise_scale = noise;
            setup.warming     = WARMING;
            setup.seed        = SEED + run;
            setup.cycles      = START + SETTLE + LENGTH;
            seeds[run]        = noise_seed(setup);
            Result      result = Loop(setup).run();
            const auto& c      = result.cycles;
            int         first  = START + SETTLE;
            for (int j = first; j < setup.cycles; j++)
                out_of_track += c[j].state != TRACK;
            falls += flag_falls(result, first);

            Windows windows = loss_windows(result, START, first);
            sums.insert(sums.end(), windows.sums.begin(), windows.sums.end());
            deviations.insert(deviations.end(), windows.deviations.begin(), windows.deviations.end());
            for (int start : windows.starts) {
                int changes = 0;
                for (int j = start; j < start + 1024; j++)
                    changes += c[j].bb != c[j - 1].bb;
                toggles.push_back(changes);
            }
            for (int start = first; start + 512 <= setup.cycles; start += 256) {
                int pair = 0, quarter = 0;
                for (int j = start; j < start + 512; j++) {
                    pair += c[j].bb ? 1 : -1;
                    quarter += j < start + 256 ? (c[j].bb ? 1 : -1) : 0;
                }
                pairs.push_back(pair);
                quarters.push_back(quarter);

                // Integral-path drift over the pair from the fbi port, as the detector takes it
                drifts.push_back(c[start + 511].fbi - c[start - 1].fbi);
            }
        }
        std::printf("lockstats %s: %d runs of %d cycles from %.1f us, seeds %u to %u, %d cycles out of track, "
                    "flag fell %d times, ring flicker corner %.0f kHz, ramp %.1f ppm/us\n", name.c_str(), RUNS,
                    LENGTH, (START + SETTLE) * T_REF * 1e6, seeds[0], seeds[RUNS - 1], out_of_track, falls,
                    corner.flicker / 1e3, WARMING);

        std::string label = "lockstats " + name;
        print_upper(label + " window sum", sums, {96, 128, 160, 192, 256, 320, 384});
        print_upper(label + " window sum less its running mean", deviations, {192, 256, 320, 384, 448, 512, 640});
        print_upper(label + " pair sum", pairs, {96, 128, 160, 192, 256});
        print_upper(label + " quarter sum", quarters, {96, 128, 160, 192, 256});
        print_lower(label + " window sign changes", toggles, {16, 32, 64, 128, 160, 192});
        print_upper(label + " pair drift of fbi in quarter LSB", drifts, {8, 12, 16, 24, 32});
    }
}

// Cold starts at the tt mix on the tt band table, scaled so that 6.4 GHz lies
// 73 fine LSB either side of mid-range in band 97, as the doubled wire loads
// leave it in band 94 of the model. The start phase and the noise seed step
// together, because the phase at the top gear's start sets its first slew.
void offset_cases() {
    Table table;
    if (!load_bands(table, "tt")) {
        report(false, "tt mix fine offset cold start", "band table tests/cases/dco_bands_tt.csv missing or garbled");
        return;
    }
    for (int offset : {-73, 73}) {
        for (uint32_t step = 0; step < 20; step++) {
            Setup setup;
            setup.name        = format("tt mix fine %+d phase %.2f", offset, step * 1.3);
            setup.corner      = TT_MIX;
            setup.measured    = true;
            setup.table_scale = 1.0 / (25.6 * F_REF * table.period(97, 512 + offset));
            setup.start_phase = step * 1.3;
            setup.seed        = SEED + step;
            check_cold(setup);
        }
    }
}

// -----------------------------------------------------------------------------
// Relocks after drift and supply steps, monitor requests
// -----------------------------------------------------------------------------

constexpr int    RAMP_AT    = 9000;
constexpr double RAMP_SLOPE = 9e-6 * T_REF * 1e6;   // 9 ppm/us a cycle
constexpr double RAMP_SPAN  = 0.15;
constexpr int    RAMP_TAIL  = 12000;
constexpr int    HORIZON    = 10000;   // cycles after a relock's start that judge it

// A relock opens where the loop leaves track with the lock flag high, or
// where the flag falls, and closes at the next one or at the end of the run.
// Its frequency and g are judged over 40 us from its start, so the LMS's
// own wander over milliseconds of track is not taken for the relock's.
// A relock through the FLL changes state a cycle before the flag falls,
// while a bad window drops the flag a cycle before the state changes.
struct Relock {
    int    fell      = -1;
    int    band_from = -1;
    int    band_to   = -1;
    int    entries   = 0;     // entries into the FLL
    int    flag      = -1;    // last rise of the flag
    int    frequency = -1;    // window end from which the error stays within 50 ppm
    int    gain      = -1;    // cycle from which g stays within 2 % of its mean before
    double g_before  = 0;

    int locked() const {
        return (flag < 0 || frequency < 0 || gain < 0) ? -1 : std::max({flag, frequency, gain});
    }
    int time() const {
        return locked() < 0 ? -1 : locked() - fell;
    }
};

// Relocks judged on the fly, so a run of millions of cycles keeps no record
class Relocks {
public:
    Relocks(double f_target, double g_true) : f_target_(f_target), g_true_(g_true), phase_(512), g_(1024) {}

    void see(int j, const Cycle& c) {
        phase_[j % 512] = c.phase;
        g_sum_ += c.g - g_[j % 1024];
        g_[j % 1024] = c.g;

        if (c.cal_fail && fail_at < 0)
            fail_at = j;
        if (c.lock && first_lock < 0)
            first_lock = j;
        if (c.lock)
            worst_g = std::max(worst_g, std::fabs(c.g / g_true_ - 1.0));

        // Flag
        bool leaving = last_lock_ && last_state_ == TRACK && c.state != TRACK;
        bool falling = last_lock_ && !c.lock;
        if ((leaving || falling) && (list.empty() || j - list.back().fell > 2)) {
            Relock next;
            next.fell      = j;
            next.band_from = last_band_;
            next.g_before  = g_sum_ / 1024;
            list.push_back(next);
        }
        bool open = !list.empty();
        if (open && !last_lock_ && c.lock)
            list.back().flag = j;
        if (open && c.state == FLL && last_state_ != FLL)
            list.back().entries++;
        if (open)
            list.back().band_to = c.cb;

        // g within 2 % of its mean before the fall
        if (open && j - list.back().fell < HORIZON) {
            Relock& now = list.back();
            if (std::fabs(c.g / now.g_before - 1.0) > 0.02)
                now.gain = -1;
            else if (now.gain < 0)
                now.gain = j;
        }

        // Frequency over 256 cycles, judged every 64
        if (j >= 256 && j % 64 == 63) {
            double f   = (phase_[j % 512] - phase_[(j - 256) % 512]) / (256 * T_REF);
            double ppm = (f / f_target_ - 1.0) * 1e6;
            if (c.lock && first_lock >= 0 && j - first_lock >= 256 && std::fabs(ppm) > 50) {
                false_windows++;
                worst_locked = std::max(worst_locked, std::fabs(ppm));
            }
            if (open && j - list.back().fell >= 64 && j - list.back().fell < HORIZON) {
                Relock& now = list.back();
                if (std::fabs(ppm) > 50)
                    now.frequency = -1;
                else if (now.frequency < 0)
                    now.frequency = j + 1;
            }
        }
        last_lock_  = c.lock;
        last_state_ = c.state;
        last_band_  = c.cb;
        band_end    = c.cb;
        state_end   = c.state;
    }

    // A relock still open must end with the flag high.
    void finish() {
        if (!list.empty() && !last_lock_)
            list.back().flag = -1;
    }

    std::vector<Relock> list;
    int    first_lock    = -1;
    int    fail_at       = -1;
    int    false_windows = 0;
    double worst_locked  = 0;
    double worst_g       = 0;     // largest error of g on the DTC's gain with lock high
    int    band_end      = -1;
    int    state_end     = IDLE;

private:
    double              f_target_;
    double              g_true_;
    std::vector<double> phase_;
    std::vector<double> g_;
    double              g_sum_       = 0;
    bool                last_lock_   = false;
    int                 last_state_  = IDLE;
    int                 last_band_   = -1;
};

std::string milliseconds(int cycle) {
    return format("%.3f ms", cycle * T_REF * 1e3);
}

Relocks run_ramp(Setup& setup, Result& result) {
    setup.ramp_at = RAMP_AT;
    setup.cycles  = RAMP_AT + static_cast<int>(setup.ramp_span / std::fabs(setup.ramp)) + RAMP_TAIL;
    setup.record    = false;
    Relocks     relocks(ratio(setup) * F_REF, 1.0 / (ratio(setup) * F_REF) / setup.corner.dtc_lsb);
    const char* traced = std::getenv("LOGIC_TRACE");
    bool        trace  = traced && setup.name == traced;
    int         state  = IDLE;
    setup.watch = [&relocks, &state, trace](int j, const Cycle& c) {
        relocks.see(j, c);
        if (trace && c.state != state)
            std::printf("states %7d state %2d cb %3d fb %4d fbi %7.2f lock %d\n", j, c.state, c.cb, c.fb,
                        c.fbi / 4.0, c.lock);
        state = c.state;
    };
    result = Loop(setup).run();
    relocks.finish();
    for (size_t k = 0; k < relocks.list.size(); k++) {
        const Relock& r = relocks.list[k];
        std::printf("relock %s %zu: from %s, band %d to %d, %d FLL entries, relocked %s after "
                    "(flag %s, 50 ppm %s, g %s)\n", setup.name.c_str(), k + 1, milliseconds(r.fell).c_str(),
                    r.band_from, r.band_to, r.entries, microseconds(r.time()).c_str(),
                    microseconds(r.flag < 0 ? -1 : r.flag - r.fell).c_str(),
                    microseconds(r.frequency < 0 ? -1 : r.frequency - r.fell).c_str(),
                    microseconds(r.gain < 0 ? -1 : r.gain - r.fell).c_str());
    }
    return relocks;
}

// DCO drift of 15 % at 9 ppm/us from 36 us, after lock
void check_drift(const Corner& corner, double sign) {
    Setup setup;
    setup.name   = format("%s budget mix drift %+.0f %%", corner.name.c_str(), sign * RAMP_SPAN * 100);
    setup.corner    = corner;
    setup.ramp      = sign * RAMP_SLOPE;
    setup.ramp_span = RAMP_SPAN;
    Result  result;
    Relocks relocks = run_ramp(setup, result);

    int worst = 0, slow = 0, entries = 0;
    for (const Relock& r : relocks.list) {
        worst = r.time() < 0 ? INT32_MAX : std::max(worst, r.time());
        slow += r.time() < 0 || r.time() > CYCLES_20US;
        entries += r.entries;
    }
    bool locked_end = !relocks.list.empty() ? relocks.list.back().flag >= 0 : relocks.first_lock >= 0;
    report(relocks.first_lock >= 0 && relocks.first_lock < RAMP_AT && entries > 0 && slow == 0 && locked_end
               && relocks.fail_at < 0,
           setup.name,
           format("%zu flag falls, %d FLL entries, %d relocks over 20 us, worst %s, band %d at the end, "
                  "lock at the end %d, %d windows locked beyond 50 ppm (worst %.0f ppm), g within %.2f %% of the "
                  "DTC's while locked, cal_fail %s",
                  relocks.list.size(), entries, slow, worst == INT32_MAX ? "never" : microseconds(worst).c_str(),
                  relocks.band_end, locked_end, relocks.false_windows, relocks.worst_locked, relocks.worst_g * 100,
                  relocks.fail_at < 0 ? "never" : milliseconds(relocks.fail_at).c_str()));
}

// A drift past band 127: FAIL with its own cause, and no lock once the band
// bank cannot hold the target. The table is scaled so that the target lies
// in band 109, and the ramp runs twice as fast over 45 %, which takes the
// target past the top band.
void check_drift_end() {
    Setup setup;
    setup.name        = "tt budget mix drift past band 127";
    setup.corner      = TT_MIX;
    setup.table_scale = 1.3;
    setup.ramp        = -2 * RAMP_SLOPE;
    setup.ramp_span   = 0.45;
    Result  result;
    Relocks relocks = run_ramp(setup, result);

    int cause = result.status >> 12;
    int rises = 0;
    for (const Relock& r : relocks.list)
        rises += r.flag >= 0 && relocks.fail_at >= 0 && r.flag > relocks.fail_at;
    report(relocks.first_lock >= 0 && relocks.fail_at >= 0 && cause == 6 && relocks.state_end == FAIL
               && rises == 0 && relocks.false_windows == 0,
           setup.name + " fails",
           format("first lock at %s, %zu flag falls, cal_fail at %s, cause %d, band %d at the end, state %d, "
                  "%d windows locked beyond 50 ppm, %d rises after the failure",
                  microseconds(relocks.first_lock).c_str(), relocks.list.size(),
                  relocks.fail_at < 0 ? "never" : milliseconds(relocks.fail_at).c_str(), cause, relocks.band_end,
                  relocks.state_end, relocks.false_windows, rises));
}

// State changes from a cycle on, for the case named by LOGIC_TRACE
void trace_states(const std::string& name, const Result& result, int from) {
    const char* traced = std::getenv("LOGIC_TRACE");
    if (!traced || name != traced)
        return;
    const auto& c = result.cycles;
    for (size_t j = std::max(from, 1); j < c.size(); j++)
        if (c[j].state != c[j - 1].state || c[j].lock != c[j - 1].lock || c[j].cb != c[j - 1].cb)
            std::printf("states %6zu state %2d cb %3d fb %4d fbi %7.2f lock %d\n", j, c[j].state, c[j].cb,
                        c[j].fb, c[j].fbi / 4.0, c[j].lock);
}

int fll_entries(const Result& result, int from) {
    int entries = 0;
    for (size_t j = std::max(from, 1); j < result.cycles.size(); j++)
        entries += result.cycles[j].state == FLL && result.cycles[j - 1].state != FLL;
    return entries;
}

// Supply step after lock as a DCO frequency step, relocked as the SoC sees it
// within 20 us with g kept
void check_supply(const Corner& corner, double jump, int at = 9000) {
    Setup setup;
    setup.name    = format("%s budget mix supply step %+.1f %%%s", corner.name.c_str(), jump * 100,
                           at < 9000 ? format(" at %.0f us", at * T_REF * 1e6).c_str() : "");
    setup.corner  = corner;
    setup.cycles  = at + 8000;
    setup.jump_at = at;
    setup.jump    = jump;
    Result result = Loop(setup).run();
    const auto& c    = result.cycles;
    int         step = setup.jump_at;
    trace_states(setup.name, result, step - 1);

    // Before the first lock g is still training, so it is judged against its final value.
    double g_before  = mean_g(result, step - 1024, 1024);
    double g_final   = mean_g(result, setup.cycles - 1024, 1024);
    int    flag      = flag_from(result, step);
    int    frequency = ppm_from(result, step + 64, 50);
    int    gain      = g_from(result, step, at < 9000 ? g_final : g_before, 0.02);
    int    relock    = (flag < 0 || frequency < 0 || gain < 0) ? -1 : std::max({flag, frequency, gain}) - step;
    int    fell      = first_cycle(result, step, [](const Cycle& x) { return !x.lock; });
    bool   fail      = any_cal_fail(result);
    report((c[step - 1].lock || at < 9000) && relock >= 0 && relock <= CYCLES_20US && !fail, setup.name,
           format("state %d and lock %d before, flag low %s after the step, relocked %s after (flag %s, 50 ppm %s, "
                  "g %s), %d FLL entries, band %d to %d, fine code %d before, %s, cal_fail %d",
                  c[step - 1].state, c[step - 1].lock, microseconds(fell < 0 ? -1 : fell - step).c_str(),
                  microseconds(relock).c_str(), microseconds(flag < 0 ? -1 : flag - step).c_str(),
                  microseconds(frequency < 0 ? -1 : frequency - step).c_str(),
                  microseconds(gain < 0 ? -1 : gain - step).c_str(), fll_entries(result, step), c[step - 1].cb,
                  c.back().cb, c[step - 1].fb,
                  at < 9000 ? format("g final %+.2f %% on the DTC's", (g_final / result.g_true - 1.0) * 100).c_str()
                            : format("mean g %+.3f %%", (g_final / g_before - 1.0) * 100).c_str(),
                  fail));
}

// Monitor runs: the cycles where the sequencer entered and left the monitor
std::vector<std::pair<int, int>> monitor_runs(const Result& result) {
    std::vector<std::pair<int, int>> runs;
    const auto& c = result.cycles;
    for (size_t j = 1; j < c.size(); j++) {
        if (c[j].state == MONITOR && c[j - 1].state != MONITOR)
            runs.push_back({static_cast<int>(j), -1});
        if (c[j].state != MONITOR && c[j - 1].state == MONITOR && !runs.empty())
            runs.back().second = static_cast<int>(j);
    }
    return runs;
}

// Relock after a monitor run that ended at a cycle, as the SoC sees it and
// before a later request
int monitor_relock(const Result& result, int back, int until) {
    Result part;
    part.cycles.assign(result.cycles.begin(), result.cycles.begin() + until);
    part.f_target = result.f_target;
    int flag      = flag_from(part, back);
    int frequency = ppm_from(part, back + 256, 50);
    int gain      = g_from(part, back, mean_g(part, until - 1024, 1024), 0.02);
    return (flag < 0 || frequency < 0 || gain < 0) ? -1 : std::max({flag, frequency, gain}) - back;
}

// A request on the first rise of lock, in the LMS gears, and a second one
// written once the first result reads done and lock is back
void check_monitor_requests() {
    constexpr int DONE = 0x40, PENDING = 0x400;
    struct Host {
        int first = -1, second = -1, done_at_second = 0, done_early = 0, state_at_first = -1;
    } host;
    Setup setup;
    setup.name   = "tt N=25.6 monitor on the first lock";
    setup.cycles = 40000;
    setup.host   = [&host](int j, const Cycle& last, int status) {
        if (host.first < 0 && last.lock) {
            host.first          = j;
            host.state_at_first = last.state;
            return true;
        }
        if (host.first >= 0 && host.second < 0 && j > host.first + 8300 && (status & DONE) && last.lock
            && last.state == TRACK) {
            host.second         = j;
            host.done_at_second = 1;
            return true;
        }
        if (host.second >= 0 && j > host.second && last.state != MONITOR && (status & DONE) && !(status & PENDING)
            && host.done_early == 0)
            host.done_early = -j;
        return false;
    };
    Result result = Loop(setup).run();
    auto   runs   = monitor_runs(result);

    // First request
    int  taken  = runs.empty() ? -1 : runs[0].first;
    int  back   = runs.empty() ? -1 : runs[0].second;
    int  until  = host.second > 0 ? host.second : setup.cycles;
    int  relock = back < 0 ? -1 : monitor_relock(result, back, until);
    int  track  = first_cycle(result, std::max(host.first, 0), [](const Cycle& x) { return x.state == TRACK; });
    int  cb     = result.cycles[std::max(host.first, 0)].cb;
    double read = result.monitor_step * 16 * F_REF / (4096.0 * 512.0);
    double step = result.table.gain(cb, 256, 768);
    report(host.first >= 0 && taken >= 0 && taken == track + 1 && back > 0 && relock >= 0 && relock <= CYCLES_20US
               && std::fabs(read / step - 1.0) <= 0.03,
           setup.name,
           format("request at %s in state %d, track at %s, monitor from %s to %s, relocked %s after the return, "
                  "step %.1f against %.1f kHz per LSB (%+.2f %%)", microseconds(host.first).c_str(),
                  host.state_at_first, microseconds(track).c_str(), microseconds(taken).c_str(),
                  microseconds(back).c_str(), microseconds(relock).c_str(), read / 1e3, step / 1e3,
                  (read / step - 1.0) * 100));

    // Second request: done hidden from the write to the end of its own run
    int  second_back = runs.size() > 1 ? runs[1].second : -1;
    int  hidden_end  = host.done_early < 0 ? -host.done_early : -1;
    int  relock_2    = second_back < 0 ? -1 : monitor_relock(result, second_back, setup.cycles);
    bool done_end    = (result.status & DONE) != 0;
    report(host.second > 0 && runs.size() == 2 && second_back > 0 && hidden_end > second_back && relock_2 >= 0
               && relock_2 <= CYCLES_20US && done_end,
           "tt N=25.6 second monitor request",
           format("written at %s with done read 1, %zu monitor runs, second from %s to %s, done read 0 until %s, "
                  "relocked %s after the return, done %d at the end", microseconds(host.second).c_str(),
                  runs.size(), microseconds(runs.size() > 1 ? runs[1].first : -1).c_str(),
                  microseconds(second_back).c_str(), microseconds(hidden_end).c_str(),
                  microseconds(relock_2).c_str(), done_end));
}

// A request written in the FLL of a relock after a supply step
void check_monitor_relock() {
    int written = -1;
    Setup setup;
    setup.name    = "tt budget mix monitor during a relock";
    setup.corner  = TT_MIX;
    setup.cycles  = 32000;
    setup.jump_at = 9000;
    setup.jump    = -0.045;
    setup.host    = [&written, &setup](int j, const Cycle& last, int) {
        if (written < 0 && j > setup.jump_at && last.state == FLL) {
            written = j;
            return true;
        }
        return false;
    };
    Result result = Loop(setup).run();
    auto   runs   = monitor_runs(result);
    int    back   = runs.empty() ? -1 : runs[0].second;
    int    relock = back < 0 ? -1 : monitor_relock(result, back, setup.cycles);
    int    track  = first_cycle(result, std::max(written, 0), [](const Cycle& x) { return x.state == TRACK; });
    report(written > 0 && runs.size() == 1 && runs[0].first == track + 1 && relock >= 0 && relock <= CYCLES_20US
               && (result.status & 0x40) && !any_cal_fail(result),
           setup.name,
           format("request at %s in the FLL, track at %s, %zu monitor runs, first from %s to %s, relocked %s after "
                  "the return, done %d, cal_fail %d", microseconds(written).c_str(), microseconds(track).c_str(),
                  runs.size(), microseconds(runs.empty() ? -1 : runs[0].first).c_str(), microseconds(back).c_str(),
                  microseconds(relock).c_str(), (result.status & 0x40) != 0, any_cal_fail(result)));
}

void relock_cases(bool drifts) {
    for (const Corner& corner : {TT_MIX, SS_MIX, FF_MIX})
        for (double jump : {-0.015, -0.045, 0.015, 0.045})
            check_supply(corner, jump);
    for (const Corner& corner : {TT_MIX, SS_MIX, FF_MIX})
        for (int at : {3000, 3600, 4000})
            for (double jump : {-0.045, 0.045})
                check_supply(corner, jump, at);
    check_monitor_requests();
    check_monitor_relock();
    if (!drifts)
        return;
    for (const Corner& corner : {TT_MIX, SS_MIX, FF_MIX})
        for (double sign : {1.0, -1.0})
            check_drift(corner, sign);
    check_drift_end();
}

// Cold starts at ss a little above and below an integer, at both ends of the
// range. Only the accumulator's wraps reach the LMS there, and the tt preset
// of g is 85 % high. 19 + k and 26 - k lie outside 4.8 to 6.4 GHz, so the low
// end takes 20 - k and 20 + k and the high end 25 - k and 25 + k.
void slow_fraction_cases() {
    const std::pair<const Corner*, const char*> corners[] = {{&SS, "ss"}, {&SS_MIX, "ss budget mix"}};
    const std::pair<int, int>                   ratios[]  = {{20, -1}, {20, 1}, {22, 1},
                                                                 {23, -1}, {25, -1}, {25, 1}};
    for (auto [corner, label] : corners) {
        for (auto [integer, side] : ratios) {
            for (int divisor : {256, 192, 128, 96, 64}) {
                int offset = static_cast<int>(std::lround(65536.0 / divisor));
                for (uint32_t seed = 6; seed < 10; seed++) {
                    Setup setup;
                    setup.name   = format("%s N=%d%c1/%d seed %u", label, integer, side > 0 ? '+' : '-',
                                          divisor, seed);
                    setup.corner = *corner;
                    setup.n_int  = side > 0 ? integer : integer - 1;
                    setup.frac   = side > 0 ? offset : 65536 - offset;
                    setup.seed   = SEED + seed;
                    check_cold(setup);
                }
            }
        }
    }
}

// -----------------------------------------------------------------------------
// Activity dump of the locked loop
// -----------------------------------------------------------------------------

// Cold start at tt to lock, then a dump of every net over `cycles` reference
// cycles in track, at 6.4 and 4.8 GHz, for the flow's power.
int activity_dump(const std::string& folder, int cycles) {
#if VM_TRACE
    int status = 0;
    for (auto [n_int, frac, label] : {std::tuple{25, 39322, "25.6"}, std::tuple{19, 13107, "19.2"}}) {
        Setup setup;
        setup.name   = format("tt N=%s", label);
        setup.n_int  = n_int;
        setup.frac   = frac;
        setup.cycles = CYCLES_20US * 4 + cycles;
        setup.record = false;
        std::string path = format("%s/activity_%s.vcd", folder.c_str(), label);
        Loop loop(setup);
        loop.dump_track(path, cycles);
        loop.run();
        if (!loop.dump_done()) {
            std::printf("activity N=%s: no complete window of %d cycles in track\n", label, cycles);
            status = 1;
            continue;
        }
        std::printf("activity N=%s: track with lock from cycle %d (%s), %d cycles to %s\n", label,
                    loop.dump_start(), microseconds(loop.dump_start()).c_str(), cycles, path.c_str());
    }
    return status;
#else
    std::printf("activity: the bench was built without --trace (%s, %d cycles)\n", folder.c_str(), cycles);
    return 1;
#endif
}

}  // namespace

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc > 2 && std::strcmp(argv[1], "activity") == 0)
        return activity_dump(argv[2], argc > 3 ? std::atoi(argv[3]) : 4096);
    if (argc > 1 && std::strcmp(argv[1], "bias") == 0) {
        for (double noise : {0.0, 0.5, 1.0, 2.0}) {
            for (int frac : {1024, 39322}) {
                Setup setup = preset(format("bias %d", frac), 25, frac, 1.0, 16, 40000);
                setup.noise_scale = noise;
                Result result = Loop(setup).run();
                std::printf("bias noise %.1f frac %d: mean g %.3f against %.3f (%.3f %%)\n", noise, frac,
                            mean_g(result, 20000, 20000), result.g_true,
                            (mean_g(result, 20000, 20000) / result.g_true - 1) * 100);
            }
        }
        return 0;
    }
    if (argc > 2 && std::strcmp(argv[1], "trim") == 0) {
        bandwidth_cases(std::atoi(argv[2]), argc > 3 ? std::atoi(argv[3]) : -1);
        return 0;
    }
    if (argc > 1 && std::strcmp(argv[1], "settle") == 0) {
        quiet_trim_case();
        return 0;
    }
    if (argc > 1 && std::strcmp(argv[1], "sweep") == 0) {
        sweep();
        return 0;
    }
    if (argc > 1 && std::strcmp(argv[1], "lockstats") == 0) {
        lock_statistics();
        return 0;
    }
    if (argc > 1 && (std::strcmp(argv[1], "relock") == 0 || std::strcmp(argv[1], "steps") == 0)) {
        relock_cases(std::strcmp(argv[1], "relock") == 0);
        std::printf("%d passed, %d failed\n", passed, failed);
        return failed == 0 ? 0 : 1;
    }
    if (argc > 1 && std::strcmp(argv[1], "offset") == 0) {
        offset_cases();
        std::printf("%d passed, %d failed\n", passed, failed);
        return failed == 0 ? 0 : 1;
    }
    if (argc > 1 && std::strcmp(argv[1], "slow") == 0) {
        slow_fraction_cases();
        std::printf("%d passed, %d failed\n", passed, failed);
        return failed == 0 ? 0 : 1;
    }
    std::clock_t started = std::clock();

    check_flicker();

    // Residue at the detector once g has settled
    check_residue(preset("N=25.6",    25, 39322, 1.05, 4, 60000), 8192);
    check_residue(preset("N=25+1/64", 25, 1024,  1.05, 4, 60000), 8192);

    // LMS from 40 % either side
    check_lms(preset("N=19.2 g+40%",    19, 13107, 1.4, 128, 12000), 2000);
    check_lms(preset("N=19.2 g-40%",    19, 13107, 0.6, 128, 12000), 2000);
    check_lms(preset("N=25.6 g+40%",    25, 39322, 1.4, 128, 12000), 2000);
    check_lms(preset("N=25.6 g-40%",    25, 39322, 0.6, 128, 12000), 2000);
    check_lms(preset("N=25+1/64 g+40%", 25, 1024,  1.4, 128, 12000), 2000);
    check_lms(preset("N=25+1/64 g-40%", 25, 1024,  0.6, 128, 12000), 2000);

    // Integer and near-integer ratios with the DCO drifting 0.3 %
    for (int frac : {0, 1, 16}) {
        Setup setup = preset(format("N=24+%d/65536 drift", frac), 24, frac, 1.1, 128, 20000);
        setup.drift = 0.003;
        check_integer(setup, 1000);
    }
    {
        Setup setup = preset("N=24-16/65536 drift", 23, 65520, 1.1, 128, 20000);
        setup.drift = 0.003;
        check_integer(setup, 1000);
    }

    // Near-integer ratios at the fast corner, low end of the range, where the
    // DTC has the least room for the shift
    for (int n_int : {20, 22}) {
        Setup setup  = preset(format("ff N=%d+16/65536 drift", n_int), n_int, 16, 1.1, 128, 20000);
        setup.corner = FF;
        setup.drift  = 0.003;
        check_integer(setup, 1000);
    }

    // Near-integer training from 10 % and 40 % either side
    for (auto [n_int, frac, label] : {std::tuple{24, 0, "24+0"}, std::tuple{24, 1, "24+1/65536"},
                                      std::tuple{24, 16, "24+16/65536"}, std::tuple{23, 65520, "24-16/65536"}})
        for (double start : {0.9, 1.1, 0.6, 1.4})
            check_near(preset(format("N=%s g%+.0f%%", label, (start - 1) * 100), n_int, frac, start, 128, 6000));

    // Cold starts at every corner, four noise seeds each, the first under the
    // case's one-seed name
    for (const Corner& corner : {TT, SS, FF}) {
        for (auto [n_int, frac, label] : {std::tuple{19, 13107, "19.2"}, std::tuple{25, 39322, "25.6"},
                                          std::tuple{25, 1024, "25+1/64"}}) {
            for (uint32_t seed = 0; seed < 4; seed++) {
                Setup setup;
                setup.name   = seed == 0 ? format("%s N=%s", corner.name.c_str(), label)
                                         : format("%s N=%s seed %u", corner.name.c_str(), label, seed);
                setup.corner = corner;
                setup.n_int  = n_int;
                setup.frac   = frac;
                setup.seed   = SEED + seed;
                check_cold(setup);
            }
        }
    }

    // Cold starts near an integer at ff, low end of the range, where the shift
    // has the least DTC headroom
    for (int n_int : {20, 21, 22}) {
        for (int frac : {1, 16}) {
            Setup setup;
            setup.name   = format("ff N=%d+%d/65536", n_int, frac);
            setup.corner = FF;
            setup.n_int  = n_int;
            setup.frac   = frac;
            check_dtc_gain(setup, check_cold(setup));
        }
    }

    // Ratio grid with slow fractions either side of an integer, two further
    // seeds at every corner
    for (const Corner& corner : {TT, SS, FF}) {
        for (auto [n_int, frac, label] :
             {std::tuple{19, 13107, "19.2"}, std::tuple{19, 65236, "20-300/65536"},
              std::tuple{20, 100, "20+100/65536"}, std::tuple{21, 400, "21+400/65536"},
              std::tuple{21, 65466, "22-70/65536"}, std::tuple{22, 32768, "22.5"},
              std::tuple{23, 200, "23+200/65536"}, std::tuple{23, 65086, "24-450/65536"},
              std::tuple{24, 64, "24+64/65536"}, std::tuple{25, 39322, "25.6"}}) {
            for (uint32_t seed : {4u, 5u}) {
                Setup setup;
                setup.name   = format("%s N=%s seed %u", corner.name.c_str(), label, seed);
                setup.corner = corner;
                setup.n_int  = n_int;
                setup.frac   = frac;
                setup.seed   = SEED + seed;
                check_cold(setup);
            }
        }
    }

    // Slow fractions either side of an integer at ss, four further seeds
    slow_fraction_cases();

    // Cold starts on the band tables of the dco bench
    for (const Corner& corner : {TT, SS, FF}) {
        for (auto [n_int, frac, label] : {std::tuple{19, 13107, "19.2"}, std::tuple{25, 39322, "25.6"}}) {
            Setup setup;
            setup.name     = format("%s dco table N=%s", corner.name.c_str(), label);
            setup.corner   = corner;
            setup.n_int    = n_int;
            setup.frac     = frac;
            setup.measured = true;
            check_cold(setup);
        }
    }

    // Cold starts near an integer
    for (const Corner& corner : {TT, SS, FF}) {
        Setup setup;
        setup.name   = format("%s N=24+16/65536", corner.name.c_str());
        setup.corner = corner;
        setup.n_int  = 24;
        setup.frac   = 16;
        check_cold(setup);
        setup.cycles = 9000;
        setup.name += " wrap";
        check_near(setup);
    }

    // No shift away from an integer, nor once trained at a slow fraction
    for (auto [n_int, frac, label] : {std::tuple{25, 39322, "25.6"}, std::tuple{25, 1024, "25+1/64"},
                                      std::tuple{20, 1024, "20+1/64"}, std::tuple{25, 4096, "25+1/16"}}) {
        Setup setup;
        setup.name  = format("tt N=%s", label);
        setup.n_int = n_int;
        setup.frac  = frac;
        check_no_shift(setup);
    }

    // Target 0.9 of a band step above a band, count phase swept
    {
        Table  table;
        int    band = 98;
        double f0   = table.frequency(band, 512);
        double step = table.frequency(band + 1, 512) - f0;
        double f    = f0 + 0.9 * step;
        for (double phase : {0.0, 6.5, 12.25, 19.75}) {
            Setup setup;
            setup.name        = format("tt band+0.9 phase %.2f", phase);
            setup.table_scale = (25.6 * F_REF) / f;
            setup.start_phase = phase;
            check_cold(setup);
        }
    }

    // Target 73 fine LSB either side of mid-range at the tt mix
    offset_cases();

    // Target out of reach above the top band
    {
        Setup setup;
        setup.name        = "tt out of reach";
        setup.table_scale = 3.0;
        check_cal_fail(setup);
    }

    // Monitor on request in lock, four seeds
    for (uint32_t seed = 0; seed < 4; seed++) {
        Setup setup;
        setup.name = seed == 0 ? std::string("tt N=25.6") : format("tt N=25.6 seed %u", seed);
        setup.seed = SEED + seed;
        check_monitor(setup);
    }

    // Filter held 100 ppm off
    {
        Setup setup   = preset("tt N=25.6 held", 25, 39322, 1.0, 64, 20000);
        setup.hold    = true;
        Table  table;
        setup.fb_offset = 100e-6 * 25.6 * F_REF / table.gain(97, 256, 768);
        check_held(setup);
    }

    // Frequency jump in lock
    {
        Setup setup;
        setup.name = "tt N=25.6";
        setup.jump = 0.01;
        check_jump(setup);
    }

    // LMS and decision balance with and without the dither
    for (auto [frac, label] : {std::pair{39322, "25.6"}, std::pair{1024, "25+1/64"}}) {
        Setup setup  = preset(format("N=%s", label), 25, frac, 1.0, 16, 40000);
        setup.trim   = true;
        setup.dither = 1;
        check_dither(setup, 20000);
    }

    // 100 us in lock at the noisiest corner, and with its noise 6 dB up
    for (double noise : {1.0, 2.0}) {
        Setup setup;
        setup.name        = format("ss noise x%.1f N=25.6", noise);
        setup.corner      = SS;
        setup.noise_scale = noise;
        setup.cycles      = 8000 + 25000;
        check_steady(setup, 8000);
    }

    // 100 us in lock at the ff mix, which has the widest window sums
    {
        Setup setup;
        setup.name   = "ff budget mix N=25.6";
        setup.corner = FF_MIX;
        setup.cycles = 8000 + 25000;
        check_steady(setup, 8000);
    }

    // 100 us in lock at each mix with the ring's flicker and a warming die
    for (const Corner& corner : {TT_MIX, SS_MIX, FF_MIX}) {
        Setup setup;
        setup.name   = format("%s budget mix warming N=25.6", corner.name.c_str());
        setup.corner = corner;
        setup.warming = WARMING;
        setup.cycles = 8000 + 25000;
        check_steady(setup, 8000);
    }

    // 0.1 % DCO step in track at the ss and ff mixes, four seeds
    for (const Corner& corner : {SS_MIX, FF_MIX}) {
        for (uint32_t seed = 0; seed < 4; seed++) {
            Setup setup;
            setup.name   = seed == 0 ? format("%s budget mix N=25.6", corner.name.c_str())
                                     : format("%s budget mix N=25.6 seed %u", corner.name.c_str(), seed);
            setup.corner = corner;
            setup.seed   = SEED + seed;
            check_step(setup);
        }
    }

    // Calibration with the detector-side noise 6 dB below the ff mix
    quiet_trim_case();

    // Relocks after drift and supply steps, monitor requests
    relock_cases(true);

    bandwidth_cases(-1, -1);
    preset_trim_cases();

    std::printf("bench CPU time %.1f s\n", double(std::clock() - started) / CLOCKS_PER_SEC);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
