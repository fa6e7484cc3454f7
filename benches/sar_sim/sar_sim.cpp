// -----------------------------------------------------------------------------
// sar_sim.cpp    self-checking testbench of sar_control
// -----------------------------------------------------------------------------

#include <cstdio>
#include <memory>

#include "Vsar_control.h"
#include "verilated.h"

namespace {

constexpr int bits         = 10;
constexpr int codes        = 1 << bits;
constexpr int frame_length = 16;
constexpr int sample_steps = 5;
constexpr int result_step  = 15;
constexpr double vref      = 1.0;
constexpr double vlsb      = vref / codes;

struct Bench {
    Vsar_control *dut;
    double vin      = 0.0;
    long failures   = 0;
    long periods    = 0;

    // Comparator and DAC model, with the polarity of the design: cmp is
    // high when the trial code lies below vin.
    bool decide() const { return vin > dut->dac * vlsb; }

    void check(bool ok, const char *what, int code, int step) {
        if (ok)
            return;
        if (failures < 20)
            std::printf("fail: %s at code %d, step %d (sample %d, dac %d, code %d, done %d)\n",
                        what, code, step, dut->sample, dut->dac, dut->code, dut->done);
        ++failures;
    }

    // One clk period: the comparator fires in the high phase and its
    // decision is held through the fall, where the controller takes it.
    void period() {
        dut->clk = 1;
        dut->eval();
        dut->cmp = decide();
        dut->eval();
        dut->clk = 0;
        dut->eval();
        ++periods;
    }
};

}  // namespace

int main(int argc, char **argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto dut = std::make_unique<Vsar_control>(context.get());
    Bench bench{dut.get()};

    // Reset
    dut->clk   = 0;
    dut->cmp   = 0;
    dut->rst_n = 0;
    dut->eval();
    bench.period();
    bench.period();
    bench.check(dut->sample == 1 && dut->dac == 0 && dut->code == 0 && dut->done == 0,
                "reset state", -1, -1);
    dut->rst_n = 1;
    dut->eval();

    // Every code, vin in the middle of it
    long codes_checked = 0;
    int previous = 0;
    for (int expected = 0; expected < codes; ++expected) {
        bench.vin = (expected + 0.5) * vlsb;

        for (int step = 0; step < frame_length; ++step) {
            bench.period();

            if (step < sample_steps) {
                bench.check(dut->sample == 1, "sample high", expected, step);
                bench.check(dut->dac == 0, "dac clear while sampling", expected, step);
            } else {
                bench.check(dut->sample == 0, "sample low", expected, step);
            }

            if (step >= sample_steps && step < result_step) {
                const int trial_bit = bits - 1 - (step - sample_steps);
                const int decided = expected & ~((2 << trial_bit) - 1);
                bench.check(dut->dac == (decided | (1 << trial_bit)), "trial word", expected,
                            step);
            }

            if (step == result_step) {
                bench.check(dut->done == 1, "done pulse", expected, step);
                bench.check(dut->code == expected, "code", expected, step);
                bench.check(dut->dac == expected, "dac holds result", expected, step);
            } else {
                bench.check(dut->done == 0, "done low", expected, step);
                bench.check(dut->code == previous, "code held", expected, step);
            }
        }

        previous = expected;
        ++codes_checked;
    }

    // Reset in mid-conversion, then one more frame
    for (int step = 0; step < 8; ++step)
        bench.period();
    dut->rst_n = 0;
    dut->eval();
    bench.check(dut->sample == 1 && dut->dac == 0 && dut->code == 0 && dut->done == 0,
                "asynchronous reset", -1, -1);
    bench.period();
    dut->rst_n = 1;
    dut->eval();

    bench.vin = 700.5 * vlsb;
    int samples = 0;
    for (int step = 0; step < frame_length; ++step) {
        bench.period();
        samples += dut->sample;
        if (step == result_step) {
            bench.check(dut->done == 1 && dut->code == 700, "frame after reset", 700, step);
        }
    }
    bench.check(samples == sample_steps, "sample length after reset", 700, -1);

    dut->final();
    std::printf("periods = %ld\n", bench.periods);
    std::printf("codes_checked = %ld\n", codes_checked);
    std::printf("failures = %ld\n", bench.failures);
    return 0;
}
