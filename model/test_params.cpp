#include "check.hpp"
#include "params.hpp"

#include <fstream>
#include <string>

using check::fails;
using check::near;

namespace {

std::string write(const std::string& scratch, const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}

void test_params(const std::string& cases, const std::string& scratch)
{
    // units stay as printed, and ngspice's own measure fields are allowed
    std::string good = write(scratch, "good.txt",
                             "Circuit: rx\n"
                             "rx_delay_rise       =  2.420000e-11 targ=  1.9e-09 trig=  1.87e-09\n"
                             "pd_offset_ps = -0.06\n"
                             "lclk_delay_ps = 71.7\n"
                             "lclk_delay_ps = 80.5\n"
                             "decision at 1 mV took 68 ps\n");
    model::Params params = model::read_params({good});
    near(params.get("rx_delay_rise"), 2.42e-11, 1e-20, "measure line with targ and trig");
    near(params.get("pd_offset_ps"), -0.06, 1e-12, "ps kept as printed");
    near(params.largest("lclk_delay_ps"), 80.5, 1e-12, "largest of two prints");
    fails([&] { params.get("lclk_delay_ps"); }, "two different prints of one name");
    fails([&] { params.get("replica_mismatch_ps"); }, "missing name");

    std::string garbled = write(scratch, "garbled.txt", "pd_offset_ps = -0.0.6\n");
    fails([&] { model::read_params({garbled}); }, "garbled value");
    std::string unresolved = write(scratch, "unresolved.txt", "adj_lsb_ps = $&adj_lsb_ps\n");
    fails([&] { model::read_params({unresolved}); }, "unresolved ngspice variable");
    std::string trailing = write(scratch, "trailing.txt", "adj_lsb_ps = 2.84 ps\n");
    fails([&] { model::read_params({trailing}); }, "value with trailing text");
    std::string empty = write(scratch, "empty.txt", "no figures here\n");
    fails([&] { model::read_params({empty}); }, "file without figures");
    fails([&] { model::read_params({scratch + "/absent.txt"}); }, "missing file");
    fails([&] { model::read_params({}); }, "no file at all");

    // the waveform case of the measurement tests is not a parameter file
    fails([&] { model::read_params({cases + "/garbled.dat"}); }, "waveform file as parameters");
}
