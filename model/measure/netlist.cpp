#include "measure/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>

#include "measure/error.hpp"
#include "measure/waveform.hpp"

namespace whelk::measure {

namespace {

using Card = std::vector<std::string>;

struct Subcircuit {
  std::vector<std::string> ports;
  std::vector<Card> cards;
};

struct Netlist {
  std::map<std::string, Subcircuit> subcircuits;
  std::vector<Card> top;
};

std::string lower(std::string text)
{
  for (char& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Logical lines in lower case, continuations joined, comments dropped
std::vector<Card> read_cards(const std::string& path)
{
  std::ifstream in = open_input(path);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    const std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '*')
      continue;
    line = line.substr(start);
    for (std::size_t at = line.find('$'); at != std::string::npos; at = line.find('$', at + 1))
      if (at == 0 || line[at - 1] == ' ' || line[at - 1] == '\t') {
        line.resize(at);
        break;
      }
    if (line[0] == '+') {
      if (lines.empty())
        throw Error(path + ": continuation line before any card");
      lines.back() += ' ' + line.substr(1);
    } else {
      lines.push_back(line);
    }
  }
  std::vector<Card> cards;
  for (const std::string& text : lines) {
    Card card = split_fields(lower(text));
    if (!card.empty())
      cards.push_back(std::move(card));
  }
  return cards;
}

// Tokens up to the first parameter
Card positional(const Card& card)
{
  Card result;
  for (const std::string& token : card) {
    if (token.find('=') != std::string::npos || token == "params:")
      break;
    result.push_back(token);
  }
  return result;
}

void add_file(Netlist& netlist, const std::string& path, bool top_level)
{
  std::string open;
  bool control = false;
  for (const Card& card : read_cards(path)) {
    const std::string& head = card.front();
    if (control) {
      control = head != ".endc";
      continue;
    }
    if (head == ".control") {
      control = true;
    } else if (head == ".subckt") {
      const Card fields = positional(card);
      if (fields.size() < 2)
        throw Error(path + ": .subckt without a name");
      if (!open.empty())
        throw Error(path + ": .subckt " + fields[1] + " inside " + open);
      open = fields[1];
      Subcircuit& subcircuit = netlist.subcircuits[open];
      subcircuit = Subcircuit();
      subcircuit.ports.assign(fields.begin() + 2, fields.end());
    } else if (head == ".ends") {
      if (open.empty())
        throw Error(path + ": .ends without .subckt");
      open.clear();
    } else if (head[0] == '.') {
      continue;
    } else if (!open.empty()) {
      netlist.subcircuits[open].cards.push_back(card);
    } else if (top_level) {
      netlist.top.push_back(card);
    }
  }
  if (!open.empty())
    throw Error(path + ": .subckt " + open + " has no .ends");
}

bool contains(const std::string& text, const char* part) { return text.find(part) != std::string::npos; }

// Terminal pair of a kit cell by its name, as port indices
bool kit_terminals(const std::string& kind, std::size_t& from, std::size_t& to)
{
  if (contains(kind, "nmos") || contains(kind, "pmos") || kind.rfind("npn", 0) == 0 || kind.rfind("pnp", 0) == 0) {
    from = 0;
    to = 2;
    return true;
  }
  if (kind.rfind("rppd", 0) == 0 || kind.rfind("rsil", 0) == 0 || kind.rfind("rhigh", 0) == 0 ||
      contains(kind, "cmim") || contains(kind, "antenna")) {
    from = 0;
    to = 1;
    return true;
  }
  return false;
}

void expand(const Netlist& netlist, const std::vector<Card>& cards, const std::string& prefix,
            const std::map<std::string, std::string>& ports, int depth, std::vector<LeafDevice>& out)
{
  if (depth > 40)
    throw Error("subcircuits nest deeper than 40 levels at " + prefix);
  auto node = [&](const std::string& name) -> std::string {
    if (name == "0" || name == "gnd")
      return "0";
    const auto port = ports.find(name);
    if (port != ports.end())
      return port->second;
    return prefix.empty() ? name : prefix + "." + name;
  };

  for (const Card& card : cards) {
    const Card fields = positional(card);
    const std::string& name = fields.front();
    const std::string path = prefix.empty() ? name : prefix + "." + name;
    const char letter = name[0];
    if (letter == 'x') {
      if (fields.size() < 2)
        throw Error("instance " + path + " has no subcircuit");
      const std::string& kind = fields.back();
      std::vector<std::string> nodes;
      for (std::size_t i = 1; i + 1 < fields.size(); ++i)
        nodes.push_back(node(fields[i]));
      const auto found = netlist.subcircuits.find(kind);
      if (found != netlist.subcircuits.end()) {
        const Subcircuit& subcircuit = found->second;
        if (subcircuit.ports.size() != nodes.size())
          throw Error("instance " + path + " has " + std::to_string(nodes.size()) + " nodes for the " +
                      std::to_string(subcircuit.ports.size()) + " ports of " + kind);
        std::map<std::string, std::string> inner;
        for (std::size_t i = 0; i < nodes.size(); ++i)
          inner[subcircuit.ports[i]] = nodes[i];
        expand(netlist, subcircuit.cards, path, inner, depth + 1, out);
        continue;
      }
      LeafDevice device;
      device.path = path;
      device.kind = kind;
      device.nodes = nodes;
      device.noisy = true;
      std::size_t from = 0, to = 0;
      if (kit_terminals(kind, from, to) && to < nodes.size()) {
        device.from = nodes[from];
        device.to = nodes[to];
      }
      out.push_back(device);
      continue;
    }

    // primitive elements: r, d (two ends), m, q, j (first and third node)
    std::size_t count = 2, from = 0, to = 1;
    bool noisy = false;
    switch (letter) {
    case 'r': case 'd': noisy = true; break;
    case 'm': case 'q': case 'j': noisy = true; count = 3; to = 2; break;
    case 'n': noisy = true; count = 0; break;
    case 'e': case 'g': count = 4; break;
    case 'k': count = 0; break;
    default: break;
    }
    if (fields.size() < count + 1)
      throw Error("element " + path + " has too few nodes");
    LeafDevice device;
    device.path = path;
    device.kind = std::string(1, letter);
    for (std::size_t i = 1; i <= count; ++i)
      device.nodes.push_back(node(fields[i]));
    device.noisy = noisy;
    if (noisy && count > 0) {
      device.from = device.nodes[from];
      device.to = device.nodes[to];
    }
    out.push_back(device);
  }
}

}  // namespace

std::vector<LeafDevice> read_leaf_devices(const std::string& deck_path, const std::string& netlist_path)
{
  Netlist netlist;
  add_file(netlist, netlist_path, false);
  add_file(netlist, deck_path, true);
  if (netlist.top.empty())
    throw Error(deck_path + ": no top-level element");
  std::vector<LeafDevice> devices;
  expand(netlist, netlist.top, "", {}, 0, devices);
  return devices;
}

Source classify_source(const std::string& path, const SourceRules& rules)
{
  auto under = [&](const std::string& prefix) {
    return path.size() > prefix.size() && path.compare(0, prefix.size(), prefix) == 0 && path[prefix.size()] == '.';
  };
  if (under(rules.bias))
    return Source::bias;
  if (!under(rules.dco))
    return Source::outside;
  const std::size_t start = rules.dco.size() + 1;
  const std::size_t end = path.find('.', start);
  const std::string top = path.substr(start, end == std::string::npos ? std::string::npos : end - start);
  if (std::find(rules.stages.begin(), rules.stages.end(), top) != rules.stages.end())
    return top == rules.driver ? Source::ring : Source::other_stage;
  if (top.rfind("xs", 0) == 0)
    return Source::shared;
  if (top.rfind("xb", 0) == 0)
    return Source::bias;
  return Source::dac;
}

const char* source_name(Source source)
{
  switch (source) {
  case Source::ring: return "ring";
  case Source::shared: return "shared";
  case Source::dac: return "dac";
  case Source::bias: return "bias";
  case Source::other_stage: return "other_stage";
  case Source::outside: return "outside";
  }
  return "outside";
}

}  // namespace whelk::measure
