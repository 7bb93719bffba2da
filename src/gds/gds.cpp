// ---------------------------------------------------------------------------
// gds.cpp -- GDSII stream writer for one flat cell
// ---------------------------------------------------------------------------
#include "gds.hpp"

#include <cmath>
#include <fstream>
#include <limits>

namespace ixw {

namespace {

enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

class Stream {
public:
    void record(Record type, const std::vector<std::uint8_t>& body = {})
    {
        const std::size_t length = body.size() + 4;
        if (length > 0xFFFF) throw GeometryError("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes_.insert(bytes_.end(), body.begin(), body.end());
    }

    void shorts(Record type, const std::vector<std::int16_t>& values)
    {
        std::vector<std::uint8_t> body;
        for (std::int16_t value : values) {
            body.push_back(static_cast<std::uint8_t>((value >> 8) & 0xFF));
            body.push_back(static_cast<std::uint8_t>(value & 0xFF));
        }
        record(type, body);
    }

    void points(const std::vector<Coord>& values)
    {
        std::vector<std::uint8_t> body;
        for (Coord value : values) {
            if (value > std::numeric_limits<std::int32_t>::max() || value < std::numeric_limits<std::int32_t>::min())
                throw GeometryError("coordinate beyond the stream format's 32 bits");
            const auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
            for (int shift = 24; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>((word >> shift) & 0xFF));
        }
        record(XY, body);
    }

    void text(Record type, const std::string& value)
    {
        std::vector<std::uint8_t> body(value.begin(), value.end());
        if (body.size() % 2) body.push_back(0);
        record(type, body);
    }

    void reals(Record type, const std::vector<double>& values)
    {
        std::vector<std::uint8_t> body;
        for (double value : values) {
            const std::uint64_t bits = gdsReal8(value);
            for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>((bits >> shift) & 0xFF));
        }
        record(type, body);
    }

    std::vector<std::uint8_t> take() { return std::move(bytes_); }

private:
    void put16(std::uint16_t value)
    {
        bytes_.push_back(static_cast<std::uint8_t>(value >> 8));
        bytes_.push_back(static_cast<std::uint8_t>(value & 0xFF));
    }

    std::vector<std::uint8_t> bytes_;
};

}  // namespace

std::uint64_t gdsReal8(double value)
{
    if (value == 0.0) return 0;
    std::uint64_t sign = 0;
    if (value < 0) {
        sign = 1ULL << 63;
        value = -value;
    }
    int exponent = 64;
    while (value >= 1.0) {
        value /= 16.0;
        ++exponent;
    }
    while (value < 1.0 / 16.0) {
        value *= 16.0;
        --exponent;
    }
    if (exponent < 0 || exponent > 127) throw GeometryError("real out of the stream format's range");
    auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(value, 56)));
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }
    return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
}

double gdsReal8Value(std::uint64_t bits)
{
    const double sign = (bits >> 63) ? -1.0 : 1.0;
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const double mantissa = std::ldexp(static_cast<double>(bits & ((1ULL << 56) - 1)), -56);
    return sign * mantissa * std::pow(16.0, exponent);
}

std::vector<std::uint8_t> gdsBytes(const Cell& cell)
{
    // A fixed time stamp keeps rebuilt files identical.
    const std::vector<std::int16_t> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    Stream out;
    out.shorts(HEADER, {600});
    out.shorts(BGNLIB, stamp);
    out.text(LIBNAME, "ixw");
    out.reals(UNITS, {1e-3, 1e-9});
    out.shorts(BGNSTR, stamp);
    out.text(STRNAME, cell.name());

    for (const Shape& shape : cell.shapes()) {
        const Rect& r = shape.rect;
        out.record(BOUNDARY);
        out.shorts(LAYER, {static_cast<std::int16_t>(shape.layer.number)});
        out.shorts(DATATYPE, {static_cast<std::int16_t>(shape.layer.datatype)});
        out.points({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        out.record(ENDEL);
    }

    for (const Label& label : cell.labels()) {
        out.record(TEXT);
        out.shorts(LAYER, {static_cast<std::int16_t>(label.layer.number)});
        out.shorts(TEXTTYPE, {static_cast<std::int16_t>(label.layer.datatype)});
        out.points({label.x, label.y});
        out.text(STRING, label.text);
        out.record(ENDEL);
    }

    out.record(ENDSTR);
    out.record(ENDLIB);
    return out.take();
}

void writeGds(const Cell& cell, const std::string& path)
{
    const std::vector<std::uint8_t> bytes = gdsBytes(cell);
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw GeometryError("cannot write " + path);
    file.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    if (!file) throw GeometryError("write failed on " + path);
}

}  // namespace ixw
