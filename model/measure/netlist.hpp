#pragma once

#include <string>
#include <vector>

namespace whelk::measure {

// Leaf devices of a SPICE deck with their nodes as ngspice flattens them: a node inside
// an instance is the instance path, a dot and the local name (xdco.xs3.vp), a port is
// the node it connects to, and 0 is ground everywhere.
struct LeafDevice {
  std::string path;                // xdco.xs3.xps, or rc0 at the top level
  std::string kind;                // the kit subcircuit, or the element letter
  std::vector<std::string> nodes;
  // the pair a unit current source spans to stand for the device's noise current:
  // drain to source, collector to emitter, or the two ends of a resistor
  bool noisy = false;
  std::string from, to;
};

// Top-level lines come from the deck alone, subcircuits from both files. Subcircuits
// that neither file defines are kit leaves. .include, .lib and .control blocks are
// skipped.
std::vector<LeafDevice> read_leaf_devices(const std::string& deck_path, const std::string& netlist_path);

// Where a device of the DCO deck counts, from its instance path. Ring stages are the
// instances of dco_stage in the dco (the one that drives the kicked node is counted
// once a node, the others stand for it at their own nodes and are left out). Shared
// starving devices are the other top-level xs* devices of the dco, and its xb* devices
// count with the bias cell; every other dco device counts with the DACs.
enum class Source { ring, shared, dac, bias, other_stage, outside };

struct SourceRules {
  std::string dco = "xdco";
  std::string bias = "xbias";
  std::vector<std::string> stages;
  std::string driver;
};

Source classify_source(const std::string& path, const SourceRules& rules);
const char* source_name(Source source);

}  // namespace whelk::measure
