// ---------------------------------------------------------------------------
// geom.cpp -- rectangles, labels and cells on the kit's layers
// ---------------------------------------------------------------------------
#include "geom.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace ixw {

Coord nm(double microns)
{
    const double value = microns * 1000.0;
    const Coord rounded = static_cast<Coord>(std::llround(value));
    if (std::fabs(value - static_cast<double>(rounded)) > 1e-6)
        throw GeometryError("value " + std::to_string(microns) + " um is finer than 1 nm");
    return rounded;
}

double um(Coord nanometres) { return static_cast<double>(nanometres) / 1000.0; }

bool operator==(const Layer& a, const Layer& b) { return a.number == b.number && a.datatype == b.datatype; }

namespace layer {
const Layer Activ{"Activ", 1, 0};
const Layer GatPoly{"GatPoly", 5, 0};
const Layer Cont{"Cont", 6, 0};
const Layer nSD{"nSD", 7, 0};
const Layer Metal1{"Metal1", 8, 0};
const Layer Metal1Pin{"Metal1.pin", 8, 2};
const Layer Metal1Text{"Metal1.text", 8, 25};
const Layer Via1{"Via1", 19, 0};
const Layer Metal2{"Metal2", 10, 0};
const Layer Metal2Pin{"Metal2.pin", 10, 2};
const Layer Metal2Text{"Metal2.text", 10, 25};
const Layer Via2{"Via2", 29, 0};
const Layer Metal3{"Metal3", 30, 0};
const Layer pSD{"pSD", 14, 0};
const Layer NWell{"NWell", 31, 0};
const Layer ThickGateOx{"ThickGateOx", 44, 0};
const Layer RecogDiode{"Recog.diode", 99, 31};
const Layer prBoundary{"prBoundary", 189, 4};

const Layer& byName(const std::string& name)
{
    static const Layer* all[] = {&Activ,  &GatPoly,    &Cont,      &nSD,    &Metal1,    &Metal1Pin,   &Metal1Text, &Via1,
                                 &Metal2, &Metal2Pin,  &Metal2Text, &Via2, &Metal3, &pSD,   &NWell,     &ThickGateOx, &RecogDiode, &prBoundary};
    for (const Layer* one : all)
        if (one->name == name) return *one;
    throw GeometryError("unknown layer " + name);
}
}  // namespace layer

Rect::Rect(Coord left, Coord bottom, Coord right, Coord top) : x0(left), y0(bottom), x1(right), y1(top)
{
    if (x1 < x0 || y1 < y0) {
        std::ostringstream text;
        text << "rectangle (" << um(left) << ", " << um(bottom) << ") to (" << um(right) << ", " << um(top) << ") is inverted";
        throw GeometryError(text.str());
    }
}

bool Rect::onGrid() const { return x0 % GRID == 0 && y0 % GRID == 0 && x1 % GRID == 0 && y1 % GRID == 0; }

bool Rect::overlaps(const Rect& other) const
{
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

bool Rect::touches(const Rect& other) const
{
    return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
}

bool Rect::contains(const Rect& other) const
{
    return x0 <= other.x0 && other.x1 <= x1 && y0 <= other.y0 && other.y1 <= y1;
}

Rect Rect::grown(Coord by) const { return grown(by, by); }

Rect Rect::grown(Coord dx, Coord dy) const { return Rect(x0 - dx, y0 - dy, x1 + dx, y1 + dy); }

Rect Rect::moved(Coord dx, Coord dy) const { return Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy); }

Rect Rect::unionWith(const Rect& other) const
{
    return Rect(std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1), std::max(y1, other.y1));
}

bool operator==(const Rect& a, const Rect& b) { return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1; }

double distance(const Rect& a, const Rect& b)
{
    const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::hypot(static_cast<double>(dx), static_cast<double>(dy)) / 1000.0;
}

Cell::Cell(std::string name) : name_(std::move(name))
{
    if (name_.empty()) throw GeometryError("a cell needs a name");
}

void Cell::setSize(Coord width, Coord height)
{
    if (width <= 0 || height <= 0) throw GeometryError(name_ + ": size must be positive");
    width_ = width;
    height_ = height;
}

void Cell::add(const Layer& layer, const Rect& rect)
{
    if (rect.empty()) throw GeometryError(name_ + ": empty shape on " + layer.name);
    if (!rect.onGrid()) {
        std::ostringstream text;
        text << name_ << ": shape on " << layer.name << " at (" << um(rect.x0) << ", " << um(rect.y0) << ") is off the 5 nm grid";
        throw GeometryError(text.str());
    }
    shapes_.push_back({layer, rect});
}

void Cell::label(const Layer& layer, const std::string& text, Coord x, Coord y)
{
    if (text.empty()) throw GeometryError(name_ + ": empty label");
    labels_.push_back({layer, text, x, y});
}

Pin& Cell::pin(const std::string& name, Direction direction, Use use)
{
    for (Pin& one : pins_)
        if (one.name == name) return one;
    pins_.push_back({name, direction, use, {}});
    return pins_.back();
}

void Cell::pinShape(const std::string& name, const Layer& layer, const Rect& rect)
{
    auto found = std::find_if(pins_.begin(), pins_.end(), [&](const Pin& one) { return one.name == name; });
    if (found == pins_.end()) throw GeometryError(name_ + ": no pin " + name);
    add(layer, rect);
    found->shapes.push_back({layer, rect});
}

void Cell::drain(const std::string& net, const std::string& well, const Rect& rect)
{
    drains_.push_back({net, well, rect});
}

std::vector<Rect> Cell::on(const Layer& wanted) const
{
    std::vector<Rect> found;
    for (const Shape& shape : shapes_)
        if (shape.layer == wanted) found.push_back(shape.rect);
    return found;
}

Rect Cell::bbox() const
{
    if (shapes_.empty()) return Rect();
    Rect box = shapes_.front().rect;
    for (const Shape& shape : shapes_) box = box.unionWith(shape.rect);
    return box;
}

std::vector<Rect> Cell::unpinned(const Layer& wanted) const
{
    std::vector<Rect> found;
    for (const Shape& shape : shapes_) {
        if (!(shape.layer == wanted)) continue;
        bool held = false;
        for (const Pin& one : pins_)
            for (const Shape& pinned : one.shapes)
                held = held || (pinned.layer == wanted && pinned.rect == shape.rect);
        if (!held) found.push_back(shape.rect);
    }
    return found;
}

}  // namespace ixw
