// ---------------------------------------------------------------------------
// stack.cpp -- rows of CMOS pairs, placed and wired on Metal1 and Metal2
// ---------------------------------------------------------------------------
#include "stack.hpp"

#include <algorithm>
#include <map>

#include "kit.hpp"
#include "rules.hpp"

namespace ixw {

using namespace rule;

namespace {

constexpr Coord StripWidth = 240;     // Metal1 over a column, wide enough for Via1
constexpr Coord PadWidth = 260;
constexpr Coord PadHeight = 360;      // area of M1.d with the contact off centre
constexpr Coord ViaSize = 190;        // V1.a
constexpr Coord ViaEnd = 50;          // V1.c1
constexpr Coord Metal2Width = 200;
constexpr Coord Metal2Space = 210;
constexpr Coord Metal2Area = 144000;  // M2.d, in nm2

bool isRail(const std::string& net) { return net == "VDD" || net == "VSS"; }

// Tracks a pin can reach, one bit each, numbered from the bottom: two over
// the NMOS, the two pad rows in the gap, six over the PMOS
constexpr unsigned StripLow = 0x03, GateLow = 0x07, GateHigh = 0x3F8, StripHigh = 0x3F0, Everywhere = 0x3FF;

struct PinSpot {
    std::string net;
    Coord x;
    unsigned reach;
    bool gate;       // a gate channel, drawn only as far as it is needed
    bool lower;      // for a gate: the pad is the NMOS one
};

// The pins of a net that one chain of links joins
struct Segment {
    std::string net;
    std::vector<std::size_t> pins;
};

struct Placed {
    const Pair* pair;
    int left;  // column index of its left column
};

}  // namespace

int stackSites(const Template& tpl, const Stack& stack)
{
    (void)tpl;
    int column = 0;
    for (std::size_t i = 0; i < stack.pairs.size(); ++i) {
        const Pair& pair = stack.pairs[i];
        if (i > 0) {
            const Pair& before = stack.pairs[i - 1];
            const bool shared = before.n.right == pair.n.left && before.p.right == pair.p.left;
            column += shared ? 1 : 2;
        }
    }
    // Last right column, plus one gate pitch of margin on each side
    return 2 * (column + 2);
}

void drawStack(Cell& cell, const Template& tpl, const Stack& stack, int sites)
{
    Kit kit(tpl);
    kit.frame(cell, sites);
    const Coord pitch = tpl.gatePitch;
    auto columnX = [&](int k) { return kit.column(k); };

    // Placement: columns of S/D, pairs on them
    std::vector<Placed> placed;
    int column = 0;
    for (std::size_t i = 0; i < stack.pairs.size(); ++i) {
        const Pair& pair = stack.pairs[i];
        if (i > 0) {
            const Pair& before = stack.pairs[i - 1];
            column += (before.n.right == pair.n.left && before.p.right == pair.p.left) ? 1 : 2;
        }
        placed.push_back({&pair, column});
    }
    if (columnX(column + 1) + pitch / 2 > cell.width()) throw GeometryError(cell.name() + ": the stack does not fit " + std::to_string(sites) + " sites");

    // Column nets and heights, from the pairs on each side
    // Devices sit against the gap, which keeps narrow drains clear of the
    // rails and sensitive drains far from the neighbouring row.
    struct Column {
        std::string n, p;
        Coord nBottom = 0, pTop = 0;
        bool used = false;
    };
    std::map<int, Column> columns;
    auto note = [&](int k, const Half& half, const std::string& net, bool nmos) {
        Column& c = columns[k];
        c.used = true;
        if (nmos) {
            if (!c.n.empty() && c.n != net) throw GeometryError(cell.name() + ": column " + std::to_string(k) + " holds two NMOS nets");
            c.n = net;
            c.nBottom = c.nBottom ? std::min(c.nBottom, tpl.nmosTop - half.width) : tpl.nmosTop - half.width;
        } else {
            if (!c.p.empty() && c.p != net) throw GeometryError(cell.name() + ": column " + std::to_string(k) + " holds two PMOS nets");
            c.p = net;
            c.pTop = std::max(c.pTop, tpl.pmosBottom + half.width);
        }
    };
    for (const Placed& one : placed) {
        note(one.left, one.pair->n, one.pair->n.left, true);
        note(one.left + 1, one.pair->n, one.pair->n.right, true);
        note(one.left, one.pair->p, one.pair->p.left, false);
        note(one.left + 1, one.pair->p, one.pair->p.right, false);
    }

    // Devices: diffusion, gates and contacts
    const Coord reach = ContSize / 2 + ActivOverCont;
    for (const Placed& one : placed) {
        for (bool nmos : {true, false}) {
            const Half& half = nmos ? one.pair->n : one.pair->p;
            const Coord length = half.length ? half.length : (nmos ? tpl.nmosLength : tpl.pmosLength);
            if (half.width > (nmos ? tpl.nmosMax() : tpl.pmosMax())) throw GeometryError(cell.name() + ": " + one.pair->name + " must be folded");
            if (half.width < ContSize + 2 * ActivOverCont) throw GeometryError(cell.name() + ": " + one.pair->name + " is too narrow for a contact");
            const Coord bottom = nmos ? tpl.nmosTop - half.width : tpl.pmosBottom;
            const Coord top = bottom + half.width;
            cell.add(layer::Activ, Rect(columnX(one.left) - reach, bottom, columnX(one.left + 1) + reach, top));
            const Coord gate = columnX(one.left) + pitch / 2;
            const bool shared = one.pair->n.gate == one.pair->p.gate;
            const Coord polyPad = (ContSize + 2 * PolyOverCont) / 2;
            if (nmos) {
                const Coord end = shared ? std::max(top + PolyEndCap, tpl.nmosTop + PolyToActiv) : tpl.gateContactLow + polyPad;
                cell.add(layer::GatPoly, Rect(gate - length / 2, bottom - PolyEndCap, gate + length - length / 2, end));
            } else {
                const Coord end = shared ? std::min(bottom - PolyEndCap, tpl.pmosBottom - PolyToActiv) : tpl.gateContactHigh - polyPad;
                cell.add(layer::GatPoly, Rect(gate - length / 2, end, gate + length - length / 2, top + PolyEndCap));
            }
        }
        if (one.pair->n.gate == one.pair->p.gate) {
            const Coord gate = columnX(one.left) + pitch / 2;
            const Coord narrow = std::min(tpl.nmosLength, tpl.pmosLength);
            cell.add(layer::GatPoly, Rect(gate - narrow / 2, tpl.nmosTop, gate + narrow - narrow / 2, tpl.pmosBottom));
        }
    }

    // Metal2 tracks at the Metal1 pitch: two over the NMOS, the two pad rows
    // in the gap, six from the gap's top over the PMOS
    const std::vector<Coord> tracks = {600, 1020, tpl.gateContactLow, tpl.gateContactHigh, 2460, 2880, 3300, 3720, 4140, 4560};
    const Coord railClear = tpl.railInner() + Metal1WideSpace;
    const Coord nStripTop = tracks[1] + ViaSize / 2 + ViaEnd;
    const Coord pStripBottom = tracks[4] - ViaSize / 2 - ViaEnd;
    const Coord pStripTop = tracks[9] + ViaSize / 2 + ViaEnd;
    const Coord nStripBottom = railClear;

    std::vector<PinSpot> spots;
    std::map<std::string, std::vector<Rect>> netMetal;  // Metal1 of each net, for pins and labels

    // Column strips
    for (auto& [k, c] : columns) {
        const Coord x = columnX(k);
        const Coord half = StripWidth / 2;
        auto contacts = [&](Coord low, Coord high) { kit.diffContacts(cell, Rect(x - ContSize / 2, low, x + ContSize / 2, high)); };
        if (!c.n.empty()) contacts(std::max(c.nBottom + ActivOverCont, isRail(c.n) ? 0 : railClear + Metal1OverContEnd), tpl.nmosTop - ActivOverCont);
        if (!c.p.empty()) contacts(tpl.pmosBottom + ActivOverCont, std::min(c.pTop - ActivOverCont, tpl.height() - railClear - Metal1OverContEnd));

        if (c.n == "VSS") cell.pinShape("VSS", layer::Metal1, Rect(x - half, 0, x + half, tpl.nmosTop - ActivOverCont + Metal1OverContEnd));
        if (c.p == "VDD") cell.pinShape("VDD", layer::Metal1, Rect(x - half, tpl.pmosBottom + ActivOverCont - Metal1OverContEnd, x + half, tpl.height()));
        if (!c.n.empty() && c.n == c.p && !isRail(c.n)) {
            const Rect strip(x - half, nStripBottom, x + half, pStripTop);
            netMetal[c.n].push_back(strip);
            spots.push_back({c.n, x, Everywhere, false, false});
            continue;
        }
        if (!c.n.empty() && !isRail(c.n)) {
            netMetal[c.n].push_back(Rect(x - half, nStripBottom, x + half, std::max(nStripTop, tpl.nmosTop - ActivOverCont + Metal1OverContEnd)));
            spots.push_back({c.n, x, StripLow, false, false});
        }
        if (!c.p.empty() && !isRail(c.p)) {
            netMetal[c.p].push_back(Rect(x - half, std::min(pStripBottom, tpl.pmosBottom + ActivOverCont - Metal1OverContEnd), x + half, pStripTop));
            spots.push_back({c.p, x, StripHigh, false, false});
        }
    }

    // Gate pads, with channels drawn later as far as each net needs
    struct Pad {
        std::string net;
        Coord x, row;
        bool lower, shared;
    };
    std::vector<Pad> pads;
    for (const Placed& one : placed) {
        const Coord x = columnX(one.left) + pitch / 2;
        if (one.pair->n.gate == one.pair->p.gate) {
            pads.push_back({one.pair->n.gate, x, tpl.gateContactLow, true, true});
            spots.push_back({one.pair->n.gate, x, Everywhere, true, true});
        } else {
            pads.push_back({one.pair->n.gate, x, tpl.gateContactLow, true, false});
            pads.push_back({one.pair->p.gate, x, tpl.gateContactHigh, false, false});
            spots.push_back({one.pair->n.gate, x, GateLow, true, true});
            spots.push_back({one.pair->p.gate, x, GateHigh, true, false});
        }
    }
    for (const Pad& pad : pads) {
        cell.add(layer::GatPoly, centred(pad.x, pad.row, ContSize + 2 * PolyOverCont, ContSize + 2 * PolyOverCont));
        cell.add(layer::Cont, centred(pad.x, pad.row, ContSize, ContSize));
        // The pad grows away from the other pad row
        const Coord low = pad.lower ? pad.row + ContSize / 2 + PolyOverCont - PadHeight : pad.row - ContSize / 2 - PolyOverCont;
        netMetal[pad.net].push_back(Rect(pad.x - PadWidth / 2, low, pad.x + PadWidth / 2, low + PadHeight));
    }

    // Nets to wire: every non-rail net with two or more spots
    std::map<std::string, std::vector<std::size_t>> byNet;
    for (std::size_t i = 0; i < spots.size(); ++i) byNet[spots[i].net].push_back(i);
    std::vector<Segment> segments;
    for (auto& [net, indices] : byNet) {
        if (indices.size() < 2) continue;
        std::vector<std::size_t> low, high, both;
        for (std::size_t i : indices) (spots[i].reach == Everywhere ? both : spots[i].reach & 0x03 ? low : high).push_back(i);
        if (low.empty() || high.empty()) {
            segments.push_back({net, indices});
            continue;
        }
        if (both.empty()) throw GeometryError(cell.name() + ": net " + net + " joins NMOS-side and PMOS-side pins and has no full-height pin to join them");
        // Two segments, joined through one full-height pin that both take
        auto span = [&](const std::vector<std::size_t>& pins, std::size_t extra) {
            Coord low = spots[extra].x, high = low;
            for (std::size_t i : pins) {
                low = std::min(low, spots[i].x);
                high = std::max(high, spots[i].x);
            }
            return high - low;
        };
        const std::size_t anchor = *std::min_element(both.begin(), both.end(), [&](std::size_t a, std::size_t b) {
            return span(low, a) + span(high, a) < span(low, b) + span(high, b);
        });
        for (auto* group : {&low, &high}) {
            std::vector<std::size_t> pins = *group;
            pins.push_back(anchor);
            segments.push_back({net, pins});
        }
        // Other full-height pins join whichever segment they lengthen least
        Segment& lower = segments[segments.size() - 2];
        Segment& upper = segments.back();
        auto growth = [&](const Segment& segment, std::size_t pin) {
            Coord low = spots[pin].x, high = spots[pin].x;
            for (std::size_t i : segment.pins) {
                low = std::min(low, spots[i].x);
                high = std::max(high, spots[i].x);
            }
            Coord before = 0, start = spots[segment.pins.front()].x, end = start;
            for (std::size_t i : segment.pins) {
                start = std::min(start, spots[i].x);
                end = std::max(end, spots[i].x);
            }
            before = end - start;
            return (high - low) - before;
        };
        for (std::size_t i : both) {
            if (std::count(lower.pins.begin(), lower.pins.end(), i) || std::count(upper.pins.begin(), upper.pins.end(), i)) continue;
            (growth(lower, i) <= growth(upper, i) ? lower : upper).pins.push_back(i);
        }
    }

    // Each group becomes a chain of links between neighbouring pins. A link
    // may take another track than the one before it, where the pin between
    // them reaches both, so a net can step around a busy stretch.
    struct Link {
        std::string net;
        std::size_t a, b;
        int track = -1;
        Coord x0 = 0, x1 = 0;
    };
    std::vector<std::vector<Link>> chains;
    const Coord endcap = ViaSize / 2 + ViaEnd;
    const Coord least = Metal2Area / Metal2Width - ViaSize - 2 * ViaEnd;  // M2.d
    for (const Segment& segment : segments) {
        std::vector<std::size_t> pins = segment.pins;
        std::sort(pins.begin(), pins.end(), [&](std::size_t a, std::size_t b) { return spots[a].x < spots[b].x; });
        pins.erase(std::unique(pins.begin(), pins.end()), pins.end());
        std::vector<Link> chain;
        for (std::size_t k = 0; k + 1 < pins.size(); ++k) {
            Link link{segment.net, pins[k], pins[k + 1]};
            link.x0 = spots[link.a].x;
            link.x1 = std::max(spots[link.b].x, link.x0 + least);
            chain.push_back(link);
        }
        chains.push_back(chain);
    }
    auto linkTracks = [&](const Link& link) { return spots[link.a].reach & spots[link.b].reach; };
    auto chainChoices = [&](const std::vector<Link>& chain) {
        unsigned common = Everywhere;
        for (const Link& link : chain) common &= linkTracks(link);
        int count = 0;
        for (std::size_t t = 0; t < tracks.size(); ++t) count += (common >> t) & 1u;
        return count;
    };
    auto chainLength = [&](const std::vector<Link>& chain) { return chain.empty() ? 0 : chain.back().x1 - chain.front().x0; };
    std::vector<std::size_t> order(chains.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    // The most constrained chains first, then the longest
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        const int left = chainChoices(chains[a]), right = chainChoices(chains[b]);
        if (left != right) return left < right;
        return chainLength(chains[a]) > chainLength(chains[b]);
    });

    struct Taken {
        std::string net;
        Coord from, to;
    };
    std::vector<std::vector<Taken>> taken(tracks.size()), above(tracks.size());
    // Room for a Via1, Metal2 and Via2 stack over each signal pin, so that the
    // router can leave the pin upwards: track 0 clear for a pad along it at
    // every spot of the pin, and at its first spot track 1 clear for a pad
    // across it in Metal2's preferred direction and Metal3 clear over the pad.
    const Coord padHalf = Metal2Area / Metal2Width / 2;
    for (const auto& pin : stack.pins) {
        if (isRail(pin)) continue;
        const PinSpot* last = nullptr;
        for (const PinSpot& spot : spots) {
            if (spot.net != pin) continue;
            taken[0].push_back({"", spot.x - pitch / 2, spot.x + pitch / 2});
            if (!last) last = &spot;
        }
        if (!last) continue;
        taken[1].push_back({"", last->x - Metal2Width / 2, last->x + Metal2Width / 2});
        above[0].push_back({"", last->x - padHalf, last->x + padHalf});
    }
    // An upper net lands on Metal2 only in a pad at each of its pins
    auto clear = [&](const std::vector<Taken>& busy, const std::string& net, Coord a, Coord b) {
        for (const Taken& other : busy)
            if (other.net != net && a < other.to + Metal2Space && other.from < b + Metal2Space) return false;
        return true;
    };
    auto fits = [&](std::size_t t, const Link& link) {
        if (!stack.upper.count(link.net)) return clear(taken[t], link.net, link.x0 - endcap, link.x1 + endcap);
        for (std::size_t i : {link.a, link.b})
            if (!clear(taken[t], link.net, spots[i].x - padHalf, spots[i].x + padHalf)) return false;
        return clear(above[t], link.net, link.x0 - endcap, link.x1 + endcap);
    };
    for (std::size_t index : order) {
        int previous = -1;
        for (Link& link : chains[index]) {
            const unsigned allowed = linkTracks(link);
            std::vector<int> candidates;
            if (previous >= 0) candidates.push_back(previous);
            for (int t = 0; t < static_cast<int>(tracks.size()); ++t) candidates.push_back(t);
            for (int t : candidates) {
                if (!((allowed >> t) & 1u) || !fits(static_cast<std::size_t>(t), link)) continue;
                link.track = t;
                const std::size_t track = static_cast<std::size_t>(t);
                if (stack.upper.count(link.net)) {
                    above[track].push_back({link.net, link.x0 - endcap, link.x1 + endcap});
                    for (std::size_t i : {link.a, link.b}) taken[track].push_back({link.net, spots[i].x - padHalf, spots[i].x + padHalf});
                } else {
                    taken[track].push_back({link.net, link.x0 - endcap, link.x1 + endcap});
                }
                break;
            }
            if (link.track < 0) {
                std::string busy;
                for (std::size_t t = 0; t < tracks.size(); ++t) {
                    busy += "\n  track " + std::to_string(t) + ":";
                    for (const Taken& other : taken[t])
                        busy += " " + (other.net.empty() ? std::string("(pin)") : other.net) + " " + std::to_string(um(other.from)).substr(0, 5) + "-" +
                                std::to_string(um(other.to)).substr(0, 5);
                }
                throw GeometryError(cell.name() + ": no free Metal2 track for net " + link.net + " from " + std::to_string(um(link.x0)).substr(0, 5) +
                                    " to " + std::to_string(um(link.x1)).substr(0, 5) + busy);
            }
            previous = link.track;
        }
    }

    // Metal2, vias and the gate channels that reach them
    std::map<std::size_t, std::pair<Coord, Coord>> channel;  // spot: lowest and highest track it serves
    std::set<std::pair<Coord, Coord>> vias;
    for (const auto& chain : chains)
        for (const Link& link : chain) {
            const Coord y = tracks[static_cast<std::size_t>(link.track)];
            const bool upper = stack.upper.count(link.net) > 0;
            cell.add(upper ? layer::Metal3 : layer::Metal2, Rect(link.x0 - endcap, y - Metal2Width / 2, link.x1 + endcap, y + Metal2Width / 2));
            for (std::size_t i : {link.a, link.b}) {
                if (!vias.insert({spots[i].x, y}).second) continue;
                cell.add(layer::Via1, centred(spots[i].x, y, ViaSize, ViaSize));
                if (upper) {
                    cell.add(layer::Metal2, Rect(spots[i].x - padHalf, y - Metal2Width / 2, spots[i].x + padHalf, y + Metal2Width / 2));
                    cell.add(layer::Via2, centred(spots[i].x, y, ViaSize, ViaSize));
                }
            }
            for (std::size_t i : {link.a, link.b}) {
                if (spots[i].gate) {
                    auto& span = channel.emplace(i, std::make_pair(y, y)).first->second;
                    span.first = std::min(span.first, y);
                    span.second = std::max(span.second, y);
                }
            }
        }
    for (std::size_t i = 0; i < spots.size(); ++i) {
        const PinSpot& spot = spots[i];
        if (!spot.gate) continue;
        const bool isPin = std::count(stack.pins.begin(), stack.pins.end(), spot.net) > 0;
        const Coord pad = spot.lower ? tpl.gateContactLow : tpl.gateContactHigh;
        Coord low = pad, high = pad;
        if (auto found = channel.find(i); found != channel.end()) {
            low = std::min(low, found->second.first - endcap);
            high = std::max(high, found->second.second + endcap);
        }
        // A pin's channel runs down to the first track, two Metal1 tracks at least
        if (isPin) low = std::min(low, tracks[0] - endcap);
        if (high > low) netMetal[spot.net].push_back(Rect(spot.x - StripWidth / 2, low, spot.x + StripWidth / 2, high));
    }

    // Metal1 of every net; pins go into the abstract
    for (auto& [net, rects] : netMetal) {
        const bool isPin = std::count(stack.pins.begin(), stack.pins.end(), net) > 0;
        for (const Rect& r : rects) {
            if (isPin)
                cell.pinShape(net, layer::Metal1, r);
            else
                cell.add(layer::Metal1, r);
        }
        if (isPin || stack.labelled.count(net)) kit.pinLabel(cell, net, rects.front());
    }

    // Sensitive drains: each storage net's diffusion out to its gates
    for (auto& [k, c] : columns) {
        const Coord x = columnX(k);
        for (bool nmos : {true, false}) {
            const std::string& net = nmos ? c.n : c.p;
            if (!stack.storage.count(net)) continue;
            const Coord length = nmos ? tpl.nmosLength : tpl.pmosLength;
            const Coord left = columns.count(k - 1) ? x - pitch / 2 + length / 2 : x - reach;
            const Coord right = columns.count(k + 1) ? x + pitch / 2 - length / 2 : x + reach;
            cell.drain(net, nmos ? "pwell" : "nwell", nmos ? Rect(left, c.nBottom, right, tpl.nmosTop) : Rect(left, tpl.pmosBottom, right, c.pTop));
        }
    }
}

}  // namespace ixw
