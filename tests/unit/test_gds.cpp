// ---------------------------------------------------------------------------
// test_gds.cpp -- GDSII writer, read back record by record
// ---------------------------------------------------------------------------
#include <cstdint>
#include <map>

#include "check.hpp"
#include "gds/gds.hpp"

using namespace ixw;

namespace {

struct RecordView {
    std::uint16_t type;
    std::vector<std::uint8_t> body;
};

std::vector<RecordView> records(const std::vector<std::uint8_t>& bytes)
{
    std::vector<RecordView> found;
    std::size_t at = 0;
    while (at + 4 <= bytes.size()) {
        const std::size_t length = (bytes[at] << 8) | bytes[at + 1];
        const std::uint16_t type = static_cast<std::uint16_t>((bytes[at + 2] << 8) | bytes[at + 3]);
        if (length < 4 || at + length > bytes.size()) break;
        found.push_back({type, std::vector<std::uint8_t>(bytes.begin() + at + 4, bytes.begin() + at + length)});
        at += length;
    }
    return found;
}

std::int32_t word(const std::vector<std::uint8_t>& body, std::size_t index)
{
    const std::size_t at = index * 4;
    return static_cast<std::int32_t>((std::uint32_t(body[at]) << 24) | (std::uint32_t(body[at + 1]) << 16) |
                                     (std::uint32_t(body[at + 2]) << 8) | std::uint32_t(body[at + 3]));
}

}  // namespace

CASE(real8_round_trip)
{
    for (double value : {1e-3, 1e-9, 1.0, 0.5, -2.25, 16.0, 1234.5})
        EXPECT_NEAR(gdsReal8Value(gdsReal8(value)) / value, 1.0, 1e-14);
    EXPECT(gdsReal8(0.0) == 0);
    // 1.0 is 0x41 10 00 00 00 00 00 00 in the stream format
    EXPECT(gdsReal8(1.0) == 0x4110000000000000ULL);
}

CASE(cell_streams_as_written)
{
    Cell cell("odd");
    cell.add(layer::Metal1, Rect(-220, -220, 480, 220));
    cell.label(layer::Metal1Text, "VSS", 240, 0);
    const auto found = records(gdsBytes(cell));

    std::map<std::uint16_t, int> count;
    for (const auto& record : found) ++count[record.type];
    EXPECT(found.front().type == 0x0002);
    EXPECT(found.back().type == 0x0400);
    EXPECT(count[0x0800] == 1);
    EXPECT(count[0x0C00] == 1);
    EXPECT(count[0x1100] == 2);

    for (const auto& record : found) {
        if (record.type == 0x0305) {
            std::uint64_t user = 0, meter = 0;
            for (int i = 0; i < 8; ++i) {
                user = (user << 8) | record.body[i];
                meter = (meter << 8) | record.body[8 + i];
            }
            EXPECT_NEAR(gdsReal8Value(user), 1e-3, 1e-15);
            EXPECT_NEAR(gdsReal8Value(meter), 1e-9, 1e-21);
        }
        if (record.type == 0x0606) EXPECT(record.body.size() == 4 && record.body[3] == 0);
        if (record.type == 0x1003 && record.body.size() == 40) {
            EXPECT(word(record.body, 0) == -220 && word(record.body, 1) == -220);
            EXPECT(word(record.body, 4) == 480 && word(record.body, 5) == 220);
            EXPECT(word(record.body, 8) == -220 && word(record.body, 9) == -220);
        }
        if (record.type == 0x0D02) EXPECT(record.body[1] == 8);
    }
}

CASE(same_cell_same_bytes)
{
    Cell cell("twice");
    cell.add(layer::Activ, Rect(0, 0, 300, 300));
    EXPECT(gdsBytes(cell) == gdsBytes(cell));
}

CASE(unwritable_path_fails)
{
    Cell cell("nowhere");
    cell.add(layer::Activ, Rect(0, 0, 300, 300));
    EXPECT_THROW(writeGds(cell, "/nonexistent-folder/x.gds"), GeometryError, "cannot write");
}

TEST_MAIN
