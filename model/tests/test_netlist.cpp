#include <string>
#include <vector>

#include "check.hpp"
#include "measure/netlist.hpp"

using namespace whelk::measure;

namespace {

const char* const cells =
    "* cells\n"
    ".subckt dco_stage vdd vss in out nstv pstv\n"
    "xps vp pstv vdd vdd sg13_lv_pmos w=8u l=0.26u  $ starving device\n"
    "xpi out in vp vdd sg13_lv_pmos\n"
    "+ w=2u l=0.13u\n"
    "xni out in vn vss sg13_lv_nmos w=1u l=0.13u\n"
    "xns vn nstv vss vss sg13_lv_nmos w=2u l=0.26u\n"
    ".ends\n"
    "\n"
    ".subckt dco vdd vss nbias en out\n"
    "xsd psum psum vdd vdd sg13_lv_pmos w=4u l=0.26u m=3\n"
    "xsr psum pf rppd w=0.5u l=20u\n"
    "xsc pf vss cap_cmim w=10u l=10u\n"
    "xs1 vdd vss ra rb nstv psum dco_stage\n"
    "xs2 vdd vss rb rc nstv psum dco_stage\n"
    "xs3 vdd vss rc ra nstv psum dco_stage\n"
    "xf0 bus nf vss vss sg13_lv_nmos w=0.3u l=0.5u\n"
    "xbr nbias nbf rppd w=0.5u l=20u\n"
    "cw_ra ra vss 3f\n"
    "rtest bus 0 1meg\n"
    ".ends\n";

const char* const deck =
    "* deck\n"
    ".include header.spice\n"
    "vdd vdd 0 1.2\n"
    "rdco_en s_dco_en dco_en 50\n"
    "xdco vdd 0 nbias dco_en out dco\n"
    "xload load out vdd 0 sg13g2_buf_1\n"
    ".control\n"
    "xnot a b c dco\n"
    ".endc\n"
    ".end\n";

const LeafDevice* find(const std::vector<LeafDevice>& devices, const std::string& path)
{
  for (const LeafDevice& device : devices)
    if (device.path == path)
      return &device;
  return nullptr;
}

void expect(const std::vector<LeafDevice>& devices, const std::string& path, const std::string& from,
            const std::string& to)
{
  const LeafDevice* device = find(devices, path);
  check::that(device != nullptr, path + " found");
  if (device == nullptr)
    return;
  check::that(device->noisy, path + " is noisy");
  check::that(device->from == from && device->to == to,
              path + " spans " + from + " to " + to + ", got " + device->from + " to " + device->to);
}

void test_leaves()
{
  check::write_file("netlist_cells.spice", cells);
  check::write_file("netlist_deck.sp", deck);
  const std::vector<LeafDevice> devices = read_leaf_devices("netlist_deck.sp", "netlist_cells.spice");

  expect(devices, "xdco.xs3.xps", "xdco.xs3.vp", "vdd");
  expect(devices, "xdco.xs3.xpi", "xdco.ra", "xdco.xs3.vp");
  expect(devices, "xdco.xs1.xns", "xdco.xs1.vn", "0");
  expect(devices, "xdco.xsd", "xdco.psum", "vdd");
  expect(devices, "xdco.xsr", "xdco.psum", "xdco.pf");
  expect(devices, "xdco.xsc", "xdco.pf", "0");
  expect(devices, "xdco.xf0", "xdco.bus", "0");
  expect(devices, "xdco.xbr", "nbias", "xdco.nbf");
  expect(devices, "xdco.rtest", "xdco.bus", "0");
  expect(devices, "rdco_en", "s_dco_en", "dco_en");
  const LeafDevice* wire = find(devices, "xdco.cw_ra");
  check::that(wire != nullptr && !wire->noisy, "a capacitor is quiet");
  const LeafDevice* load = find(devices, "xload");
  check::that(load != nullptr && load->noisy && load->from.empty(), "an unknown cell has no terminal rule");
  check::that(find(devices, "xnot") == nullptr, "control lines are skipped");
  check::that(devices.size() == 22, "every leaf once, got " + std::to_string(devices.size()));

  std::string bad = cells;
  bad.replace(bad.find("xs3 vdd vss rc ra nstv psum"), 27, "xs3 vdd vss rc ra nstv");
  check::write_file("netlist_ports.spice", bad);
  check::fails([] { read_leaf_devices("netlist_deck.sp", "netlist_ports.spice"); }, "an instance short of ports");
  bad = cells;
  bad.resize(bad.rfind(".ends"));
  check::write_file("netlist_open.spice", bad);
  check::fails([] { read_leaf_devices("netlist_deck.sp", "netlist_open.spice"); }, "a subcircuit without .ends");
  check::fails([] { read_leaf_devices("netlist_deck.sp", "netlist_missing.spice"); }, "a missing netlist");
  check::write_file("netlist_empty.sp", "* nothing\n.end\n");
  check::fails([] { read_leaf_devices("netlist_empty.sp", "netlist_cells.spice"); }, "a deck without elements");
}

void test_classify()
{
  SourceRules rules;
  rules.stages = {"xs1", "xs2", "xs3"};
  rules.driver = "xs3";
  const std::vector<std::pair<std::string, Source>> cases = {
      {"xdco.xs3.xps.nsg13_lv_pmos", Source::ring},
      {"xdco.xs3.xpf.xn.nsg13_lv_nmos", Source::ring},
      {"xdco.xs1.xps.nsg13_lv_pmos", Source::other_stage},
      {"xdco.xsd.nsg13_lv_pmos", Source::shared},
      {"xdco.xsr.nr1", Source::shared},
      {"xdco.xbf.nr1", Source::bias},
      {"xbias.xmf.nsg13_lv_pmos", Source::bias},
      {"xbias.xs1.nsg13_lv_nmos", Source::bias},
      {"xdco.xf0.nsg13_lv_nmos", Source::dac},
      {"xdco.xes.nsg13_lv_nmos", Source::dac},
      {"xdco.rfilter", Source::dac},
      {"xdcox.xsd.nsg13_lv_pmos", Source::outside},
      {"rc0", Source::outside},
      {"xload.x1.nsg13_lv_nmos", Source::outside},
  };
  for (const auto& [path, expected] : cases)
    check::that(classify_source(path, rules) == expected,
                path + " counts with " + source_name(expected) + ", got " + source_name(classify_source(path, rules)));
}

}  // namespace

int main()
{
  test_leaves();
  test_classify();
  return check::result();
}
