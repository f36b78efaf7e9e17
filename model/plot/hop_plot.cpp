// Draws the hop plot as a PNG, since the machine has neither gnuplot nor matplotlib.

#include <zlib.h>
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Colour {
    uint8_t r, g, b;
};

const Colour white{255, 255, 255}, black{0, 0, 0}, grey{200, 200, 200}, blue{20, 70, 200}, red{200, 30, 30},
    green{20, 140, 60};

// 5x7 glyphs, one byte a row, top row first
const std::map<char, std::vector<uint8_t>>& font()
{
    static const std::map<char, std::vector<uint8_t>> glyphs = {
        {'0', {0x0E, 0x11, 0x13, 0x15, 0x19, 0x11, 0x0E}}, {'1', {0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E}},
        {'2', {0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F}}, {'3', {0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E}},
        {'4', {0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02}}, {'5', {0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E}},
        {'6', {0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E}}, {'7', {0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08}},
        {'8', {0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E}}, {'9', {0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C}},
        {'a', {0x00, 0x00, 0x0E, 0x01, 0x0F, 0x11, 0x0F}}, {'b', {0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x1E}},
        {'c', {0x00, 0x00, 0x0E, 0x10, 0x10, 0x11, 0x0E}}, {'d', {0x01, 0x01, 0x0D, 0x13, 0x11, 0x11, 0x0F}},
        {'e', {0x00, 0x00, 0x0E, 0x11, 0x1F, 0x10, 0x0E}}, {'f', {0x06, 0x09, 0x08, 0x1C, 0x08, 0x08, 0x08}},
        {'g', {0x00, 0x0F, 0x11, 0x11, 0x0F, 0x01, 0x0E}}, {'h', {0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x11}},
        {'i', {0x04, 0x00, 0x0C, 0x04, 0x04, 0x04, 0x0E}}, {'j', {0x02, 0x00, 0x06, 0x02, 0x02, 0x12, 0x0C}},
        {'k', {0x10, 0x10, 0x12, 0x14, 0x18, 0x14, 0x12}}, {'l', {0x0C, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E}},
        {'m', {0x00, 0x00, 0x1A, 0x15, 0x15, 0x11, 0x11}}, {'n', {0x00, 0x00, 0x16, 0x19, 0x11, 0x11, 0x11}},
        {'o', {0x00, 0x00, 0x0E, 0x11, 0x11, 0x11, 0x0E}}, {'p', {0x00, 0x00, 0x1E, 0x11, 0x1E, 0x10, 0x10}},
        {'q', {0x00, 0x00, 0x0D, 0x13, 0x0F, 0x01, 0x01}}, {'r', {0x00, 0x00, 0x16, 0x19, 0x10, 0x10, 0x10}},
        {'s', {0x00, 0x00, 0x0E, 0x10, 0x0E, 0x01, 0x1E}}, {'t', {0x08, 0x08, 0x1C, 0x08, 0x08, 0x09, 0x06}},
        {'u', {0x00, 0x00, 0x11, 0x11, 0x11, 0x13, 0x0D}}, {'v', {0x00, 0x00, 0x11, 0x11, 0x11, 0x0A, 0x04}},
        {'w', {0x00, 0x00, 0x11, 0x11, 0x15, 0x15, 0x0A}}, {'x', {0x00, 0x00, 0x11, 0x0A, 0x04, 0x0A, 0x11}},
        {'y', {0x00, 0x00, 0x11, 0x11, 0x0F, 0x01, 0x0E}}, {'z', {0x00, 0x00, 0x1F, 0x02, 0x04, 0x08, 0x1F}},
        {'G', {0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F}}, {'H', {0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11}},
        {'M', {0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11}}, {'N', {0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11}},
        {'T', {0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04}}, {' ', {0, 0, 0, 0, 0, 0, 0}},
        {'.', {0, 0, 0, 0, 0, 0x0C, 0x0C}},                 {',', {0, 0, 0, 0, 0x0C, 0x04, 0x08}},
        {'-', {0, 0, 0, 0x1F, 0, 0, 0}},                    {'+', {0, 0x04, 0x04, 0x1F, 0x04, 0x04, 0}},
        {'(', {0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02}}, {')', {0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08}},
        {'/', {0, 0x01, 0x02, 0x04, 0x08, 0x10, 0}},        {':', {0, 0x0C, 0x0C, 0, 0x0C, 0x0C, 0}},
        {'%', {0x18, 0x19, 0x02, 0x04, 0x08, 0x13, 0x03}},  {'=', {0, 0, 0x1F, 0, 0x1F, 0, 0}},
    };
    return glyphs;
}

class Canvas {
public:
    Canvas(int width, int height) : width_(width), height_(height), pixels_(size_t(width) * height * 3, 255) {}

    void set(int x, int y, Colour c)
    {
        if (x < 0 || y < 0 || x >= width_ || y >= height_) return;
        size_t at = (size_t(y) * width_ + x) * 3;
        pixels_[at] = c.r;
        pixels_[at + 1] = c.g;
        pixels_[at + 2] = c.b;
    }

    void line(int x0, int y0, int x1, int y1, Colour c, int thickness = 1, int dash = 0)
    {
        int dx = std::abs(x1 - x0), dy = -std::abs(y1 - y0);
        int sx = x0 < x1 ? 1 : -1, sy = y0 < y1 ? 1 : -1, error = dx + dy, count = 0;
        while (true) {
            if (dash == 0 || (count / dash) % 2 == 0) {
                for (int i = 0; i < thickness; ++i) {
                    for (int j = 0; j < thickness; ++j) set(x0 + i - thickness / 2, y0 + j - thickness / 2, c);
                }
            }
            ++count;
            if (x0 == x1 && y0 == y1) break;
            int twice = 2 * error;
            if (twice >= dy) {
                error += dy;
                x0 += sx;
            }
            if (twice <= dx) {
                error += dx;
                y0 += sy;
            }
        }
    }

    // text at scale 2: 12 px a character
    void text(int x, int y, const std::string& words, Colour c, bool vertical = false)
    {
        const int scale = 2;
        for (char ch : words) {
            auto glyph = font().find(ch);
            if (glyph == font().end()) throw std::runtime_error(std::string("no glyph for '") + ch + "'");
            for (int row = 0; row < 7; ++row) {
                for (int column = 0; column < 5; ++column) {
                    if (!((glyph->second[row] >> (4 - column)) & 1)) continue;
                    for (int i = 0; i < scale; ++i) {
                        for (int j = 0; j < scale; ++j) {
                            if (vertical) {
                                set(x + row * scale + j, y - column * scale - i, c);
                            } else {
                                set(x + column * scale + i, y + row * scale + j, c);
                            }
                        }
                    }
                }
            }
            if (vertical) {
                y -= 6 * scale;
            } else {
                x += 6 * scale;
            }
        }
    }

    static int textWidth(const std::string& words) { return int(words.size()) * 12; }

    bool writePng(const std::string& path) const;

private:
    int width_, height_;
    std::vector<uint8_t> pixels_;
};

uint32_t crc32(const std::vector<uint8_t>& data, size_t from)
{
    static uint32_t table[256];
    static bool ready = false;
    if (!ready) {
        for (uint32_t n = 0; n < 256; ++n) {
            uint32_t c = n;
            for (int k = 0; k < 8; ++k) c = c & 1 ? 0xEDB88320u ^ (c >> 1) : c >> 1;
            table[n] = c;
        }
        ready = true;
    }
    uint32_t c = 0xFFFFFFFFu;
    for (size_t i = from; i < data.size(); ++i) c = table[(c ^ data[i]) & 0xFF] ^ (c >> 8);
    return c ^ 0xFFFFFFFFu;
}

void put32(std::vector<uint8_t>& out, uint32_t value)
{
    for (int shift = 24; shift >= 0; shift -= 8) out.push_back(uint8_t(value >> shift));
}

void chunk(std::vector<uint8_t>& out, const char* type, const std::vector<uint8_t>& body)
{
    put32(out, uint32_t(body.size()));
    size_t start = out.size();
    out.insert(out.end(), type, type + 4);
    out.insert(out.end(), body.begin(), body.end());
    put32(out, crc32(out, start));
}

bool Canvas::writePng(const std::string& path) const
{
    std::vector<uint8_t> raw;
    for (int y = 0; y < height_; ++y) {
        raw.push_back(0);
        raw.insert(raw.end(), pixels_.begin() + size_t(y) * width_ * 3, pixels_.begin() + size_t(y + 1) * width_ * 3);
    }
    uLongf packed = compressBound(uLong(raw.size()));
    std::vector<uint8_t> zlib(packed);
    if (compress2(zlib.data(), &packed, raw.data(), uLong(raw.size()), 9) != Z_OK) return false;
    zlib.resize(packed);

    std::vector<uint8_t> out = {0x89, 'P', 'N', 'G', '\r', '\n', 0x1A, '\n'};
    std::vector<uint8_t> header;
    put32(header, uint32_t(width_));
    put32(header, uint32_t(height_));
    header.insert(header.end(), {8, 2, 0, 0, 0});
    chunk(out, "IHDR", header);
    chunk(out, "IDAT", zlib);
    chunk(out, "IEND", {});
    std::ofstream file(path, std::ios::binary);
    file.write(reinterpret_cast<const char*>(out.data()), std::streamsize(out.size()));
    return bool(file);
}

struct Point {
    double t, ppm;
    int state;
};

std::vector<Point> readTrace(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::vector<Point> points;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        Point point{};
        double vtune = 0;
        int band = 0;
        if (!(words >> point.t >> point.ppm >> vtune >> point.state >> band)) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 't_us error_ppm vtune_v state band'");
        }
        points.push_back(point);
    }
    if (points.size() < 2) throw std::runtime_error(path + ": fewer than two trace lines");
    return points;
}

// one panel: |error| in ppm on a log axis against time from the write
void panel(Canvas& canvas, int left, int top, int width, int height, const std::vector<Point>& points,
           const std::string& title)
{
    const double tMin = -0.5, tMax = 6, low = -2, high = 5;  // decades of ppm
    auto x = [&](double t) { return left + int((t - tMin) / (tMax - tMin) * width); };
    auto y = [&](double ppm) {
        double decade = std::log10(std::max(std::fabs(ppm), std::pow(10.0, low)));
        decade = std::min(decade, high);
        return top + height - int((decade - low) / (high - low) * height);
    };

    // grid and labels
    for (int decade = int(low); decade <= int(high); ++decade) {
        int row = y(std::pow(10.0, decade));
        canvas.line(left, row, left + width, row, grey);
        std::string label = decade < 0 ? (decade == -2 ? "0.01" : "0.1") : std::to_string(int(std::pow(10.0, decade)));
        canvas.text(left - Canvas::textWidth(label) - 6, row - 7, label, black);
    }
    for (int t = 0; t <= 6; ++t) {
        int column = x(t);
        canvas.line(column, top, column, top + height, grey);
        canvas.text(column - 6, top + height + 8, std::to_string(t), black);
    }
    canvas.line(left, top, left, top + height, black);
    canvas.line(left, top + height, left + width, top + height, black);
    canvas.line(left + width, top, left + width, top + height, black);
    canvas.line(left, top, left + width, top, black);
    canvas.line(left, y(1), left + width, y(1), red, 2, 8);
    canvas.text(left + width - Canvas::textWidth("1 ppm") - 4, y(1) - 18, "1 ppm", red);

    // error per reference period
    int previousX = -1, previousY = -1;
    for (const auto& point : points) {
        if (point.t < tMin || point.t > tMax) continue;
        int px = x(point.t), py = y(point.ppm);
        if (previousX >= 0) canvas.line(previousX, previousY, px, py, blue, 2);
        previousX = px;
        previousY = py;
    }

    // pump state along the bottom, 0 to 6
    auto stateY = [&](int state) { return top + height - 4 - state * 8; };
    previousX = -1;
    for (const auto& point : points) {
        if (point.t < tMin || point.t > tMax) continue;
        int px = x(point.t), py = stateY(point.state);
        if (previousX >= 0) {
            canvas.line(previousX, previousY, px, previousY, green, 2);
            canvas.line(px, previousY, px, py, green, 2);
        }
        previousX = px;
        previousY = py;
    }

    canvas.text(left + (width - Canvas::textWidth(title)) / 2, top - 24, title, black);
    std::string xLabel = "time from the channel write (us)";
    canvas.text(left + (width - Canvas::textWidth(xLabel)) / 2, top + height + 32, xLabel, black);
    std::string yLabel = "frequency error (ppm)";
    canvas.text(left - 86, top + (height + Canvas::textWidth(yLabel)) / 2, yLabel, black, true);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 7) {
        std::cerr << "usage: hop_plot STEPPED_TRACE STEPPED_HOP_US ONESTEP_TRACE ONESTEP_HOP_US TITLE OUT.png\n";
        return 2;
    }
    try {
        auto stepped = readTrace(argv[1]);
        auto oneStep = readTrace(argv[3]);
        Canvas canvas(1400, 620);
        canvas.text(40, 20, argv[5], black);
        panel(canvas, 140, 110, 520, 400, stepped, std::string("stepped schedule, hop ") + argv[2] + " us");
        panel(canvas, 840, 110, 520, 400, oneStep, std::string("one-step schedule, hop ") + argv[4] + " us");
        std::string legend = "blue: size of the error per reference period, green: pump state (6 wide, 0 nominal), red: 1 ppm";
        canvas.text(40, 590, legend, black);
        if (!canvas.writePng(argv[6])) throw std::runtime_error(std::string(argv[6]) + ": write failed");
    } catch (const std::exception& error) {
        std::cerr << "hop_plot: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
