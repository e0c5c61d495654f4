#include <sstream>

#include "check.hpp"
#include "measure/waveform.hpp"

using namespace whelk::measure;

namespace {

Waveform parse(const std::string& text)
{
  std::istringstream in(text);
  return parse_waveform(in, "inline");
}

const std::string header = " time            v(ref)          i(vdd)         \n";

}  // namespace

int main()
{
  // ngspice layout with padded columns
  {
    const Waveform wave = parse(header +
                                " 0.00000000e+00  0.00000000e+00 -1.20000000e-03 \n"
                                " 1.00000000e-12  1.20000000e-02 -1.30000000e-03 \n"
                                "\n"
                                " 2.00000000e-12  2.40000000e-02 -1.40000000e-03 \n");
    check::that(wave.size() == 3, "three rows read");
    check::that(wave.names.size() == 3, "three names read");
    check::near(wave.time()[2], 2e-12, 1e-24, "time column");
    check::near(wave.column("v(ref)")[1], 1.2e-2, 1e-15, "v(ref) by name");
    check::near(wave.column("I(VDD)")[2], -1.4e-3, 1e-15, "i(vdd) by name, any case");
    check::that(wave.has("v(ref)") && !wave.has("v(div)"), "has() answers by name");
    check::fails([&] { wave.column("v(div)"); }, "missing column");
  }

  // Number forms
  {
    double value = 0.0;
    check::that(parse_number("+1.5e-3", value) && value == 1.5e-3, "leading plus");
    check::that(parse_number("-2E+02", value) && value == -200.0, "exponent with sign");
    check::that(parse_number("7", value) && value == 7.0, "plain integer");
    for (const char* bad : {"", "+", "-", "+-1", "++1", "1e", "0x10", "1,5", "inf", "-nan", "1e999", "1.2.3"})
      check::that(!parse_number(bad, value), std::string("rejects '") + bad + "'");
  }

  // Garbled inputs
  check::fails([] { read_waveform("no_such_dir/no_such_file.txt"); }, "missing file");
  check::fails([] { parse(""); }, "empty file");
  check::fails([] { parse("\n\n"); }, "blank file");
  check::fails([] { parse(" 0 1 2\n 1 2 3\n 2 3 4\n"); }, "header missing (numbers only)");
  check::fails([] { parse(" v(ref) time\n 0 1\n 1 2\n"); }, "header not starting with time");
  check::fails([] { parse(" time\n 0\n 1\n"); }, "header with time alone");
  check::fails([] { parse(header + " 0 1 2\n 1e-12 abc 3\n"); }, "non-numeric field");
  check::fails([] { parse(header + " 0 1 2\n 1e-12 1.0x 3\n"); }, "number with trailing junk");
  check::fails([] { parse(header + " 0 1 2\n 1e-12 nan 3\n"); }, "nan field");
  check::fails([] { parse(header + " 0 1 2\n 1e-12 1\n"); }, "short row");
  check::fails([] { parse(header + " 0 1 2\n 1e-12 1 2 3\n"); }, "long row");
  check::fails([] { parse(header + " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n"); }, "time going back");
  check::fails([] { parse(header + " 0 1 2\n 0 1 2\n"); }, "repeated time");
  check::fails([] { parse(header + " 0 1 2\n"); }, "one point");
  check::fails([] { parse(header); }, "header alone");

  // The same file read from disk
  check::write_file("waveform_good.txt", header + " 0 1 2\n 1e-9 3 4\n");
  check::near(read_waveform("waveform_good.txt").column("v(ref)")[1], 3.0, 0.0, "read from disk");

  return check::result();
}
