// ---------------------------------------------------------------------------
// gdsin.cpp -- GDSII stream reader and flattener for ixw-check
// ---------------------------------------------------------------------------
#include "gdsin.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace ixw::check {

namespace {

// ---------------------------------------------------------------------------
// Record types
// ---------------------------------------------------------------------------
enum Kind { NoData, Bits, Int2, Int4, Real4, Real8, Ascii, AnyData };

struct RecordType {
    const char* name;
    Kind kind;
};

// Indexed by the record type byte. The spare and never released types are
// skipped with whatever they hold.
const RecordType recordTypes[] = {
    {"HEADER", Int2},       {"BGNLIB", Int2},      {"LIBNAME", Ascii},   {"UNITS", Real8},     {"ENDLIB", NoData},
    {"BGNSTR", Int2},       {"STRNAME", Ascii},    {"ENDSTR", NoData},   {"BOUNDARY", NoData}, {"PATH", NoData},
    {"SREF", NoData},       {"AREF", NoData},      {"TEXT", NoData},     {"LAYER", Int2},      {"DATATYPE", Int2},
    {"WIDTH", Int4},        {"XY", Int4},          {"ENDEL", NoData},    {"SNAME", Ascii},     {"COLROW", Int2},
    {"TEXTNODE", NoData},   {"NODE", NoData},      {"TEXTTYPE", Int2},   {"PRESENTATION", Bits}, {"SPACING", AnyData},
    {"STRING", Ascii},      {"STRANS", Bits},      {"MAG", Real8},       {"ANGLE", Real8},     {"UINTEGER", AnyData},
    {"USTRING", AnyData},   {"REFLIBS", Ascii},    {"FONTS", Ascii},     {"PATHTYPE", Int2},   {"GENERATIONS", Int2},
    {"ATTRTABLE", Ascii},   {"STYPTABLE", AnyData}, {"STRTYPE", AnyData}, {"ELFLAGS", Bits},    {"ELKEY", AnyData},
    {"LINKTYPE", AnyData},  {"LINKKEYS", AnyData}, {"NODETYPE", Int2},   {"PROPATTR", Int2},   {"PROPVALUE", Ascii},
    {"BOX", NoData},        {"BOXTYPE", Int2},     {"PLEX", Int4},       {"BGNEXTN", Int4},    {"ENDEXTN", Int4},
    {"TAPENUM", Int2},      {"TAPECODE", Int2},    {"STRCLASS", Bits},   {"RESERVED", Int4},   {"FORMAT", Int2},
    {"MASK", Ascii},        {"ENDMASKS", NoData},  {"LIBDIRSIZE", Int2}, {"SRFNAME", Ascii},   {"LIBSECUR", Int2},
};
constexpr int typeCount = static_cast<int>(std::size(recordTypes));

enum Type : std::uint8_t {
    HEADER = 0x00,
    UNITS = 0x03,
    ENDLIB = 0x04,
    BGNSTR = 0x05,
    STRNAME = 0x06,
    ENDSTR = 0x07,
    BOUNDARY = 0x08,
    PATH = 0x09,
    SREF = 0x0A,
    AREF = 0x0B,
    TEXT = 0x0C,
    LAYER = 0x0D,
    DATATYPE = 0x0E,
    WIDTH = 0x0F,
    XY = 0x10,
    ENDEL = 0x11,
    SNAME = 0x12,
    COLROW = 0x13,
    NODE = 0x15,
    TEXTTYPE = 0x16,
    PRESENTATION = 0x17,
    STRING = 0x19,
    STRANS = 0x1A,
    MAG = 0x1B,
    ANGLE = 0x1C,
    PATHTYPE = 0x21,
    ELFLAGS = 0x26,
    PROPATTR = 0x2B,
    PROPVALUE = 0x2C,
    BOX = 0x2D,
    PLEX = 0x2F,
    BGNEXTN = 0x30,
    ENDEXTN = 0x31,
    STRCLASS = 0x34,
};

const char* kindName(Kind kind)
{
    static const char* names[] = {"no data", "bit array", "2-byte integer", "4-byte integer", "4-byte real", "8-byte real", "ASCII", "any"};
    return names[kind];
}

struct Record {
    std::uint8_t type = 0;
    std::size_t offset = 0;
    const std::uint8_t* body = nullptr;
    std::size_t size = 0;

    const char* name() const { return recordTypes[type].name; }
    std::int16_t int2(std::size_t k) const { return static_cast<std::int16_t>((body[2 * k] << 8) | body[2 * k + 1]); }
    std::int32_t int4(std::size_t k) const
    {
        std::uint32_t word = 0;
        for (std::size_t b = 0; b < 4; ++b) word = (word << 8) | body[4 * k + b];
        return static_cast<std::int32_t>(word);
    }
    double real(std::size_t k) const
    {
        std::uint64_t bits = 0;
        for (std::size_t b = 0; b < 8; ++b) bits = (bits << 8) | body[8 * k + b];
        return real8(bits);
    }
    std::string text() const
    {
        std::string value(reinterpret_cast<const char*>(body), size);
        while (!value.empty() && value.back() == '\0') value.pop_back();
        return value;
    }
};

// ---------------------------------------------------------------------------
// Record framing
// ---------------------------------------------------------------------------
std::vector<Record> splitRecords(const std::vector<std::uint8_t>& bytes, const std::string& where)
{
    std::vector<Record> records;
    std::size_t offset = 0;
    for (;;) {
        if (bytes.size() - offset < 4) {
            if (records.empty() && bytes.empty()) throw InputError(where + ": truncated, the file is empty");
            throw InputError(where + ": truncated at byte " + std::to_string(offset) + ", before ENDLIB");
        }
        const std::size_t length = (static_cast<std::size_t>(bytes[offset]) << 8) | bytes[offset + 1];
        const std::uint8_t type = bytes[offset + 2];
        const auto kind = static_cast<Kind>(bytes[offset + 3]);
        const std::string at = " at byte " + std::to_string(offset);

        if (length < 4 || length % 2) throw InputError(where + ": garbled, record length " + std::to_string(length) + at);
        if (type >= typeCount) throw InputError(where + ": garbled, unknown record type " + std::to_string(type) + at);
        const RecordType& known = recordTypes[type];
        if (records.empty() && type != HEADER) throw InputError(where + ": garbled, the file does not start with a HEADER record");
        if (known.kind != AnyData && kind != known.kind)
            throw InputError(where + ": garbled, " + known.name + at + " holds data type " + std::to_string(bytes[offset + 3]) + ", not " +
                             kindName(known.kind));
        if (offset + length > bytes.size())
            throw InputError(where + ": truncated in the " + known.name + " record" + at + ", " + std::to_string(bytes.size() - offset) + " of " +
                             std::to_string(length) + " bytes present");

        const std::size_t size = length - 4;
        const bool sized = (known.kind == NoData && size == 0) || (known.kind == Bits && size == 2) || (known.kind == Int2 && size % 2 == 0) ||
                           (known.kind == Int4 && size % 4 == 0) || (known.kind == Real8 && size % 8 == 0) || known.kind == Ascii ||
                           known.kind == AnyData;
        if (!sized) throw InputError(where + ": garbled, " + known.name + at + " has a body of " + std::to_string(size) + " bytes");

        records.push_back({type, offset, bytes.data() + offset + 4, size});
        offset += length;
        if (type == ENDLIB) return records;
    }
}

// ---------------------------------------------------------------------------
// Structures as read
// ---------------------------------------------------------------------------
struct Placement {
    int quarter = 0;  // turns of 90 degrees, counterclockwise
    bool reflect = false;
    Point offset;

    Point apply(Point p) const
    {
        if (reflect) p.y = -p.y;
        for (int k = 0; k < quarter; ++k) p = {-p.y, p.x};
        return {p.x + offset.x, p.y + offset.y};
    }
};

struct Reference {
    std::string name;
    std::vector<Placement> placements;
};

struct Structure {
    std::vector<Polygon> polygons;
    std::vector<Text> texts;
    std::vector<Reference> references;
};

struct Flat {
    std::vector<Polygon> polygons;
    std::vector<Text> texts;
};

class Reader {
public:
    Reader(const std::vector<std::uint8_t>& bytes, const LayerNames& layers, const std::string& where)
        : records_(splitRecords(bytes, where)), layers_(layers), where_(where)
    {
    }

    Layout read(const std::string& top)
    {
        library();
        if (!structures_.count(top)) throw InputError(where_ + ": no structure named " + top);
        Layout layout;
        layout.micronsPerUnit = micronsPerUnit_;
        const Flat& flat = flatten(top);
        layout.polygons = flat.polygons;
        layout.texts = flat.texts;
        return layout;
    }

private:
    [[noreturn]] void garbled(const Record& record, const std::string& what) const
    {
        throw InputError(where_ + ": garbled, " + what + " (" + record.name() + " at byte " + std::to_string(record.offset) + ")");
    }

    std::string location(Point p) const
    {
        std::ostringstream text;
        text << "(" << p.x * micronsPerUnit_ << ", " << p.y * micronsPerUnit_ << ") um";
        return text.str();
    }

    std::string layerName(const LayerKey& key) const
    {
        const auto named = layers_.find(key);
        const std::string number = std::to_string(key.first) + "/" + std::to_string(key.second);
        return named == layers_.end() ? number : named->second + " (" + number + ")";
    }

    const Record& next()
    {
        if (index_ >= records_.size()) throw InputError(where_ + ": truncated, the records end before ENDLIB");
        return records_[index_++];
    }

    // Library header, then structures
    void library()
    {
        next();
        bool units = false;
        for (;;) {
            const Record& record = next();
            if (record.type == UNITS) {
                if (record.size != 16) garbled(record, "UNITS holds " + std::to_string(record.size / 8) + " reals, not 2");
                const double meters = record.real(1);
                if (!(meters > 0) || !std::isfinite(meters)) garbled(record, "a database unit that is not a positive length");
                micronsPerUnit_ = meters * 1e6 / 2;
                units = true;
            } else if (record.type == BGNSTR) {
                if (!units) garbled(record, "a structure before the UNITS record");
                structure();
            } else if (record.type == ENDLIB) {
                return;
            } else if (record.type >= BOUNDARY && record.type <= ENDEL) {
                garbled(record, std::string(record.name()) + " outside a structure");
            }
        }
    }

    void structure()
    {
        const Record& nameRecord = next();
        if (nameRecord.type != STRNAME) garbled(nameRecord, "BGNSTR not followed by STRNAME");
        const std::string name = nameRecord.text();
        if (structures_.count(name)) garbled(nameRecord, "structure " + name + " defined twice");
        Structure& structure = structures_[name];
        for (;;) {
            const Record& record = next();
            switch (record.type) {
            case ENDSTR: return;
            case STRCLASS: break;
            case BOUNDARY:
            case PATH:
            case SREF:
            case AREF:
            case TEXT: element(record, name, structure); break;
            case BOX:
            case NODE:
                throw InputError(where_ + ": unsupported element " + record.name() + " in structure " + name + " at byte " + std::to_string(record.offset));
            default: garbled(record, "unexpected record in structure " + name);
            }
        }
    }

    // One element's records up to ENDEL
    struct Fields {
        int layer = -1, datatype = -1, texttype = -1, pathtype = 0, columns = 0, rows = 0;
        std::int64_t width = 0;
        std::vector<Point> points;
        std::string sname, string;
        bool hasSname = false, hasString = false, hasColrow = false;
        std::uint16_t strans = 0;
        double mag = 1, angle = 0;
    };

    void element(const Record& head, const std::string& owner, Structure& structure)
    {
        Fields fields;
        for (;;) {
            const Record& record = next();
            auto count = [&](std::size_t wanted) {
                const std::size_t unit = recordTypes[record.type].kind == Real8 ? 8 : recordTypes[record.type].kind == Int4 ? 4 : 2;
                if (record.size != wanted * unit) garbled(record, "wrong record length " + std::to_string(record.size + 4));
            };
            switch (record.type) {
            case LAYER: count(1); fields.layer = record.int2(0); break;
            case DATATYPE: count(1); fields.datatype = record.int2(0); break;
            case TEXTTYPE: count(1); fields.texttype = record.int2(0); break;
            case PATHTYPE: count(1); fields.pathtype = record.int2(0); break;
            case WIDTH: count(1); fields.width = record.int4(0); break;
            case STRANS: fields.strans = static_cast<std::uint16_t>(record.int2(0)); break;
            case MAG: count(1); fields.mag = record.real(0); break;
            case ANGLE: count(1); fields.angle = record.real(0); break;
            case COLROW:
                count(2);
                fields.columns = record.int2(0);
                fields.rows = record.int2(1);
                fields.hasColrow = true;
                break;
            case SNAME: fields.sname = record.text(); fields.hasSname = true; break;
            case STRING: fields.string = record.text(); fields.hasString = true; break;
            case XY:
                if (record.size == 0) garbled(record, "an empty XY record");
                for (std::size_t k = 0; k < record.size / 8; ++k) fields.points.push_back({2 * std::int64_t{record.int4(2 * k)}, 2 * std::int64_t{record.int4(2 * k + 1)}});
                break;
            case ELFLAGS:
            case PLEX:
            case PRESENTATION:
            case PROPATTR:
            case PROPVALUE:
            case BGNEXTN:
            case ENDEXTN: break;
            case ENDEL: finish(head, owner, fields, structure); return;
            default: garbled(record, std::string("unexpected record in a ") + head.name() + " of structure " + owner);
            }
        }
    }

    void finish(const Record& head, const std::string& owner, const Fields& fields, Structure& structure)
    {
        const std::string what = std::string(head.name()) + " in structure " + owner;
        if (fields.points.empty()) garbled(head, what + " has no XY record");
        if (head.type == SREF || head.type == AREF) {
            if (!fields.hasSname) garbled(head, what + " has no SNAME record");
            structure.references.push_back({fields.sname, placements(head, fields, what)});
            return;
        }
        if (fields.layer < 0) garbled(head, what + " has no LAYER record");

        if (head.type == TEXT) {
            if (fields.texttype < 0) garbled(head, what + " has no TEXTTYPE record");
            if (!fields.hasString) garbled(head, what + " has no STRING record");
            const LayerKey key{fields.layer, fields.texttype};
            if (layers_.count(key)) structure.texts.push_back({key, fields.points.front(), fields.string});
            return;
        }

        if (fields.datatype < 0) garbled(head, what + " has no DATATYPE record");
        const LayerKey key{fields.layer, fields.datatype};
        if (!layers_.count(key)) return;
        if (head.type == BOUNDARY) {
            std::vector<Point> ring = fields.points;
            if (ring.size() < 4) garbled(head, what + " has fewer than 4 points");
            if (ring.front().x == ring.back().x && ring.front().y == ring.back().y) ring.pop_back();
            structure.polygons.push_back({key, ring});
        } else {
            pathRectangles(key, fields, what, structure);
        }
    }

    // A Manhattan path as one rectangle per segment, each stretched by half
    // the width at inner corners so that the bends are filled
    void pathRectangles(const LayerKey& key, const Fields& fields, const std::string& what, Structure& structure) const
    {
        if (fields.pathtype != 0 && fields.pathtype != 2)
            throw InputError(where_ + ": " + what + " on " + layerName(key) + " has path type " + std::to_string(fields.pathtype) + ", only 0 and 2 are read");
        const std::int64_t half = std::llabs(fields.width);  // half the width on the half-unit grid
        const std::int64_t ends = fields.pathtype == 2 ? half : 0;
        const std::vector<Point>& p = fields.points;
        for (std::size_t k = 0; k + 1 < p.size(); ++k) {
            const Point a = p[k], b = p[k + 1];
            if (a.x != b.x && a.y != b.y) throw InputError(where_ + ": non-Manhattan path on " + layerName(key) + " at " + location(a) + " in " + what);
            if (a.x == b.x && a.y == b.y) continue;
            const std::int64_t before = k == 0 ? ends : half, after = k + 2 == p.size() ? ends : half;
            std::int64_t x0, y0, x1, y1;
            if (a.y == b.y) {
                const bool forward = a.x < b.x;
                x0 = (forward ? a.x : b.x) - (forward ? before : after);
                x1 = (forward ? b.x : a.x) + (forward ? after : before);
                y0 = a.y - half;
                y1 = a.y + half;
            } else {
                const bool forward = a.y < b.y;
                y0 = (forward ? a.y : b.y) - (forward ? before : after);
                y1 = (forward ? b.y : a.y) + (forward ? after : before);
                x0 = a.x - half;
                x1 = a.x + half;
            }
            if (x0 < x1 && y0 < y1) structure.polygons.push_back({key, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}});
        }
    }

    std::vector<Placement> placements(const Record& head, const Fields& fields, const std::string& what) const
    {
        if (fields.strans & 0x0006) throw InputError(where_ + ": " + what + " uses an absolute angle or magnification, which is not read");
        if (std::fabs(fields.mag - 1) > 1e-9) {
            std::ostringstream text;
            text << where_ << ": " << what << " to " << fields.sname << " has magnification " << fields.mag << ", only 1 is read";
            throw InputError(text.str());
        }
        const double turns = fields.angle / 90;
        if (std::fabs(turns - std::round(turns)) > 1e-9) {
            std::ostringstream text;
            text << where_ << ": " << what << " to " << fields.sname << " is turned by " << fields.angle << " degrees, only multiples of 90 are read";
            throw InputError(text.str());
        }
        Placement base;
        base.quarter = static_cast<int>(((std::llround(turns) % 4) + 4) % 4);
        base.reflect = fields.strans & 0x8000;
        base.offset = fields.points.front();
        if (head.type == SREF) return {base};

        if (!fields.hasColrow) garbled(head, what + " has no COLROW record");
        if (fields.columns < 1 || fields.rows < 1) garbled(head, what + " has " + std::to_string(fields.columns) + " columns and " + std::to_string(fields.rows) + " rows");
        if (fields.points.size() != 3) garbled(head, what + " has " + std::to_string(fields.points.size()) + " points, not 3");
        const Point origin = fields.points[0], across = fields.points[1], up = fields.points[2];
        auto step = [&](std::int64_t span, int count) {
            if (span % count) throw InputError(where_ + ": " + what + " to " + fields.sname + " has a pitch off the grid");
            return span / count;
        };
        const Point column{step(across.x - origin.x, fields.columns), step(across.y - origin.y, fields.columns)};
        const Point row{step(up.x - origin.x, fields.rows), step(up.y - origin.y, fields.rows)};
        std::vector<Placement> all;
        for (int r = 0; r < fields.rows; ++r)
            for (int c = 0; c < fields.columns; ++c) {
                Placement one = base;
                one.offset = {origin.x + c * column.x + r * row.x, origin.y + c * column.y + r * row.y};
                all.push_back(one);
            }
        return all;
    }

    // ---------------------------------------------------------------------------
    // Flattening
    // ---------------------------------------------------------------------------
    const Flat& flatten(const std::string& name)
    {
        const auto done = flat_.find(name);
        if (done != flat_.end()) return done->second;
        if (!open_.insert(name).second) throw InputError(where_ + ": structure " + name + " contains itself");

        const Structure& structure = structures_.at(name);
        Flat result{structure.polygons, structure.texts};
        for (const Reference& reference : structure.references) {
            if (!structures_.count(reference.name))
                throw InputError(where_ + ": structure " + name + " places " + reference.name + ", which is not in the file");
            const Flat& child = flatten(reference.name);
            for (const Placement& placement : reference.placements) {
                for (const Polygon& polygon : child.polygons) {
                    Polygon moved{polygon.layer, {}};
                    for (const Point& p : polygon.points) moved.points.push_back(placement.apply(p));
                    result.polygons.push_back(std::move(moved));
                }
                for (const Text& text : child.texts) result.texts.push_back({text.layer, placement.apply(text.at), text.value});
            }
        }

        open_.erase(name);
        return flat_[name] = std::move(result);
    }

    std::vector<Record> records_;
    const LayerNames& layers_;
    std::string where_;
    std::size_t index_ = 0;
    double micronsPerUnit_ = 0;
    std::map<std::string, Structure> structures_;
    std::map<std::string, Flat> flat_;
    std::set<std::string> open_;
};

}  // namespace

double real8(std::uint64_t bits)
{
    const double sign = (bits >> 63) ? -1.0 : 1.0;
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const double mantissa = std::ldexp(static_cast<double>(bits & ((1ULL << 56) - 1)), -56);
    return sign * mantissa * std::pow(16.0, exponent);
}

std::vector<std::uint8_t> readBytes(const std::string& path)
{
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error)) throw InputError("cannot read " + path);
    std::ifstream file(path, std::ios::binary);
    if (!file) throw InputError("cannot read " + path);
    std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad()) throw InputError("cannot read " + path);
    return bytes;
}

Layout parseGds(const std::vector<std::uint8_t>& bytes, const std::string& top, const LayerNames& layers, const std::string& where)
{
    Reader reader(bytes, layers, where);
    return reader.read(top);
}

Layout readGds(const std::string& path, const std::string& top, const LayerNames& layers)
{
    return parseGds(readBytes(path), top, layers, path);
}

}  // namespace ixw::check
