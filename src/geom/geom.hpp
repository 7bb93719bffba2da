// ---------------------------------------------------------------------------
// geom.hpp -- rectangles, labels and cells on the kit's layers
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace ixw {

// Coordinates are integer nanometres; the kit's manufacturing grid is 5 nm.
using Coord = std::int64_t;
constexpr Coord GRID = 5;

Coord nm(double microns);
double um(Coord nanometres);

struct Layer {
    std::string name;
    int number;
    int datatype;
};

bool operator==(const Layer& a, const Layer& b);

// Kit layers, by the names of the SG13G2 layout rules
namespace layer {
extern const Layer Activ;
extern const Layer GatPoly;
extern const Layer Cont;
extern const Layer nSD;
extern const Layer Metal1;
extern const Layer Metal1Pin;
extern const Layer Metal1Text;
extern const Layer Via1;
extern const Layer Metal2;
extern const Layer Metal2Pin;
extern const Layer Metal2Text;
extern const Layer Via2;
extern const Layer Metal3;
extern const Layer pSD;
extern const Layer NWell;
extern const Layer ThickGateOx;
extern const Layer RecogDiode;
extern const Layer prBoundary;
const Layer& byName(const std::string& name);
}  // namespace layer

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Rect() = default;
    Rect(Coord left, Coord bottom, Coord right, Coord top);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area2() const { return width() * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool onGrid() const;
    bool overlaps(const Rect& other) const;
    bool touches(const Rect& other) const;
    bool contains(const Rect& other) const;
    Rect grown(Coord by) const;
    Rect grown(Coord dx, Coord dy) const;
    Rect moved(Coord dx, Coord dy) const;
    Rect unionWith(const Rect& other) const;
};

bool operator==(const Rect& a, const Rect& b);

// Shortest distance between two rectangles, zero where they touch or overlap
double distance(const Rect& a, const Rect& b);

struct Shape {
    Layer layer;
    Rect rect;
};

struct Label {
    Layer layer;
    std::string text;
    Coord x, y;
};

enum class Direction { Input, Output, Inout };
enum class Use { Signal, Clock, Power, Ground };

struct Pin {
    std::string name;
    Direction direction = Direction::Input;
    Use use = Use::Signal;
    std::vector<Shape> shapes;
};

// A sensitive drain: a storage net's drain diffusion, for the spacing study
struct Drain {
    std::string net;
    std::string well;
    Rect rect;
};

class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const { return name_; }
    Coord width() const { return width_; }
    Coord height() const { return height_; }
    void setSize(Coord width, Coord height);

    void add(const Layer& layer, const Rect& rect);
    void label(const Layer& layer, const std::string& text, Coord x, Coord y);
    Pin& pin(const std::string& name, Direction direction, Use use);
    void pinShape(const std::string& name, const Layer& layer, const Rect& rect);
    void drain(const std::string& net, const std::string& well, const Rect& rect);
    void setSite(const std::string& site) { site_ = site; }
    void setRowCell(bool row) { row_ = row; }

    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Pin>& pins() const { return pins_; }
    const std::vector<Drain>& drains() const { return drains_; }
    const std::string& site() const { return site_; }
    bool rowCell() const { return row_; }

    std::vector<Rect> on(const Layer& layer) const;
    Rect bbox() const;

    // Shapes that no pin holds, for the abstract's obstructions
    std::vector<Rect> unpinned(const Layer& layer) const;

private:
    std::string name_;
    std::string site_;
    bool row_ = true;
    Coord width_ = 0, height_ = 0;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Pin> pins_;
    std::vector<Drain> drains_;
};

class GeometryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace ixw
