// L(f) by source from the noise bench's profile, drawn into a small PNG

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <zlib.h>

namespace {

constexpr int width = 640;
constexpr int height = 420;
constexpr int left = 70, right = 170, top = 20, bottom = 50;

struct Color {
  std::uint8_t r, g, b;
};

std::vector<std::uint8_t> pixels(width* height * 3, 255);

void dot(int x, int y, Color c)
{
  if (x < 0 || y < 0 || x >= width || y >= height)
    return;
  std::uint8_t* p = &pixels[(static_cast<std::size_t>(y) * width + x) * 3];
  p[0] = c.r;
  p[1] = c.g;
  p[2] = c.b;
}

void line(double x0, double y0, double x1, double y1, Color c, int thick = 1)
{
  const int steps = static_cast<int>(std::max(std::fabs(x1 - x0), std::fabs(y1 - y0))) + 1;
  for (int i = 0; i <= steps; ++i) {
    const double t = static_cast<double>(i) / steps;
    const int x = static_cast<int>(std::lround(x0 + t * (x1 - x0)));
    const int y = static_cast<int>(std::lround(y0 + t * (y1 - y0)));
    for (int dx = 0; dx < thick; ++dx)
      for (int dy = 0; dy < thick; ++dy)
        dot(x + dx, y + dy, c);
  }
}

// 5x7 capitals, digits and a few marks; each row is five bits, leftmost high
struct Glyph {
  char c;
  std::uint8_t rows[7];
};

const Glyph font[] = {
    {'0', {14, 17, 19, 21, 25, 17, 14}}, {'1', {4, 12, 4, 4, 4, 4, 14}},
    {'2', {14, 17, 1, 2, 4, 8, 31}},     {'3', {31, 2, 4, 2, 1, 17, 14}},
    {'4', {2, 6, 10, 18, 31, 2, 2}},     {'5', {31, 16, 30, 1, 1, 17, 14}},
    {'6', {6, 8, 16, 30, 17, 17, 14}},   {'7', {31, 1, 2, 4, 8, 8, 8}},
    {'8', {14, 17, 17, 14, 17, 17, 14}}, {'9', {14, 17, 17, 15, 1, 2, 12}},
    {'A', {14, 17, 17, 31, 17, 17, 17}}, {'B', {30, 17, 17, 30, 17, 17, 30}},
    {'C', {14, 17, 16, 16, 16, 17, 14}}, {'D', {28, 18, 17, 17, 17, 18, 28}},
    {'E', {31, 16, 16, 30, 16, 16, 31}}, {'F', {31, 16, 16, 30, 16, 16, 16}},
    {'G', {14, 17, 16, 23, 17, 17, 15}}, {'H', {17, 17, 17, 31, 17, 17, 17}},
    {'I', {14, 4, 4, 4, 4, 4, 14}},      {'K', {17, 18, 20, 24, 20, 18, 17}},
    {'L', {16, 16, 16, 16, 16, 16, 31}}, {'M', {17, 27, 21, 21, 17, 17, 17}},
    {'N', {17, 17, 25, 21, 19, 17, 17}}, {'O', {14, 17, 17, 17, 17, 17, 14}},
    {'P', {30, 17, 17, 30, 16, 16, 16}}, {'Q', {14, 17, 17, 17, 21, 18, 13}},
    {'V', {17, 17, 17, 17, 17, 10, 4}},  {'X', {17, 17, 10, 4, 10, 17, 17}},
    {'Y', {17, 17, 10, 4, 4, 4, 4}},     {'J', {7, 2, 2, 2, 2, 18, 12}}, {'R', {30, 17, 17, 30, 20, 18, 17}},
    {'S', {15, 16, 16, 14, 1, 1, 30}},   {'T', {31, 4, 4, 4, 4, 4, 4}},
    {'U', {17, 17, 17, 17, 17, 17, 14}}, {'W', {17, 17, 17, 21, 21, 21, 10}},
    {'Z', {31, 1, 2, 4, 8, 16, 31}},     {'-', {0, 0, 0, 31, 0, 0, 0}},
    {'.', {0, 0, 0, 0, 0, 12, 12}},      {'(', {2, 4, 8, 8, 8, 4, 2}},
    {')', {8, 4, 2, 2, 2, 4, 8}},        {'/', {1, 1, 2, 4, 8, 16, 16}},
    {',', {0, 0, 0, 0, 12, 4, 8}},       {' ', {0, 0, 0, 0, 0, 0, 0}},
};

void text(int x, int y, const std::string& words, Color c)
{
  for (char ch : words) {
    for (const Glyph& glyph : font) {
      if (glyph.c != ch)
        continue;
      for (int row = 0; row < 7; ++row)
        for (int column = 0; column < 5; ++column)
          if (glyph.rows[row] & (16 >> column))
            dot(x + column, y + row, c);
    }
    x += 6;
  }
}

std::uint32_t crc(const std::vector<std::uint8_t>& data, std::size_t from)
{
  return static_cast<std::uint32_t>(::crc32(0L, data.data() + from, static_cast<uInt>(data.size() - from)));
}

void put32(std::vector<std::uint8_t>& out, std::uint32_t value)
{
  for (int shift = 24; shift >= 0; shift -= 8)
    out.push_back(static_cast<std::uint8_t>(value >> shift));
}

void chunk(std::vector<std::uint8_t>& file, const char* type, const std::vector<std::uint8_t>& data)
{
  put32(file, static_cast<std::uint32_t>(data.size()));
  const std::size_t start = file.size();
  file.insert(file.end(), type, type + 4);
  file.insert(file.end(), data.begin(), data.end());
  put32(file, crc(file, start));
}

bool write_png(const std::string& path)
{
  std::vector<std::uint8_t> raw;
  for (int y = 0; y < height; ++y) {
    raw.push_back(0);
    raw.insert(raw.end(), &pixels[static_cast<std::size_t>(y) * width * 3],
               &pixels[static_cast<std::size_t>(y + 1) * width * 3]);
  }
  uLongf size = compressBound(raw.size());
  std::vector<std::uint8_t> deflate(size);
  if (compress2(deflate.data(), &size, raw.data(), raw.size(), 9) != Z_OK)
    return false;
  deflate.resize(size);

  std::vector<std::uint8_t> file = {0x89, 'P', 'N', 'G', '\r', '\n', 0x1a, '\n'};
  std::vector<std::uint8_t> header;
  put32(header, width);
  put32(header, height);
  header.insert(header.end(), {8, 2, 0, 0, 0});
  chunk(file, "IHDR", header);
  chunk(file, "IDAT", deflate);
  chunk(file, "IEND", {});
  std::ofstream out(path, std::ios::binary);
  out.write(reinterpret_cast<const char*>(file.data()), static_cast<std::streamsize>(file.size()));
  return static_cast<bool>(out);
}

}  // namespace

int main(int argc, char** argv)
{
  if (argc != 4) {
    std::cerr << "usage: noise_plot PROFILE OUT.png TITLE\n";
    return 2;
  }
  std::ifstream in(argv[1]);
  if (!in) {
    std::cerr << argv[1] << ": cannot open\n";
    return 2;
  }
  std::vector<std::vector<double>> rows;
  std::string row_text;
  while (std::getline(in, row_text)) {
    if (row_text.empty() || row_text[0] == '#')
      continue;
    std::istringstream fields(row_text);
    std::vector<double> row;
    double value;
    while (fields >> value)
      row.push_back(value);
    if (row.size() != 6 || !(row[0] > 0.0)) {
      std::cerr << argv[1] << ": expected six numbers a line\n";
      return 2;
    }
    rows.push_back(row);
  }
  if (rows.size() < 2) {
    std::cerr << argv[1] << ": too few lines\n";
    return 2;
  }

  // axes: 10 kHz to 100 MHz, -160 to 0 dBc/Hz
  const double f_low = 1e4, f_high = 1e8, l_low = -160.0, l_high = 0.0;
  auto x_of = [&](double f) { return left + std::log10(f / f_low) / std::log10(f_high / f_low) * (width - left - right); };
  auto y_of = [&](double l) { return top + (l_high - l) / (l_high - l_low) * (height - top - bottom); };
  const Color black{0, 0, 0}, grey{215, 215, 215};

  for (int decade = 0; decade <= 4; ++decade) {
    const double x = x_of(f_low * std::pow(10.0, decade));
    line(x, top, x, height - bottom, grey);
    static const char* labels[] = {"10K", "100K", "1M", "10M", "100M"};
    text(static_cast<int>(x) - 9, height - bottom + 8, labels[decade], black);
  }
  for (int l = -160; l <= 0; l += 20) {
    const double y = y_of(l);
    line(left, y, width - right, y, grey);
    text(left - 30, static_cast<int>(y) - 3, std::to_string(l), black);
  }
  line(left, top, left, height - bottom, black);
  line(left, height - bottom, width - right, height - bottom, black);
  line(width - right, top, width - right, height - bottom, black);
  line(left, top, width - right, top, black);
  text(left + 120, height - 18, "OFFSET FREQUENCY (HZ)", black);
  text(4, top - 14, "L (DBC/HZ)", black);
  text(left + 10, height - bottom - 14, argv[3], black);

  const Color colors[] = {{0, 0, 0}, {31, 119, 180}, {44, 160, 44}, {214, 39, 40}, {255, 127, 14}};
  const char* names[] = {"TOTAL", "RING STAGES", "SHARED PATH", "DACS", "BIAS"};
  for (int series = 0; series < 5; ++series) {
    for (std::size_t i = 1; i < rows.size(); ++i) {
      if (rows[i - 1][0] < f_low)
        continue;
      const double a = rows[i - 1][series + 1], b = rows[i][series + 1];
      if (!std::isfinite(a) || !std::isfinite(b))
        continue;
      const double ya = std::min(std::max(y_of(a), double(top)), double(height - bottom));
      const double yb = std::min(std::max(y_of(b), double(top)), double(height - bottom));
      line(x_of(rows[i - 1][0]), ya, x_of(rows[i][0]), yb, colors[series], series == 0 ? 2 : 1);
    }
    const int y = top + 20 + series * 16;
    line(width - right + 8, y + 3, width - right + 24, y + 3, colors[series], 2);
    text(width - right + 28, y, names[series], black);
  }

  if (!write_png(argv[2])) {
    std::cerr << argv[2] << ": write failed\n";
    return 2;
  }
  return 0;
}
