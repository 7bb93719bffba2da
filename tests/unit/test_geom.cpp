// ---------------------------------------------------------------------------
// test_geom.cpp -- geometry core
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "geom/geom.hpp"

using namespace ixw;

CASE(microns_to_nanometres)
{
    EXPECT(nm(0.48) == 480);
    EXPECT(nm(-0.22) == -220);
    EXPECT(nm(5.46) == 5460);
    EXPECT_THROW(nm(0.0004), GeometryError, "finer than 1 nm");
}

CASE(inverted_rectangle_fails)
{
    EXPECT_THROW(Rect(10, 0, 0, 10), GeometryError, "inverted");
}

CASE(distance_is_symmetric_and_euclidean)
{
    const Rect a(0, 0, 100, 100), b(400, 500, 600, 700);
    EXPECT_NEAR(distance(a, b), 0.5, 1e-9);
    EXPECT_NEAR(distance(b, a), 0.5, 1e-9);
    EXPECT_NEAR(distance(a, Rect(100, 0, 200, 50)), 0.0, 1e-12);
    EXPECT_NEAR(distance(Rect(0, 0, 10, 10), Rect(15, 0, 20, 10)), 0.005, 1e-12);
}

CASE(shapes_stay_on_grid)
{
    Cell cell("grid");
    cell.add(layer::Metal1, Rect(0, 0, 160, 160));
    EXPECT_THROW(cell.add(layer::Metal1, Rect(0, 0, 162, 160)), GeometryError, "off the 5 nm grid");
    EXPECT_THROW(cell.add(layer::Metal1, Rect(0, 0, 0, 160)), GeometryError, "empty shape");
}

CASE(pins_and_obstructions)
{
    Cell cell("pins");
    cell.pin("A", Direction::Input, Use::Signal);
    cell.pinShape("A", layer::Metal1, Rect(0, 0, 200, 600));
    cell.add(layer::Metal1, Rect(500, 0, 700, 600));
    EXPECT(cell.unpinned(layer::Metal1).size() == 1);
    EXPECT(cell.unpinned(layer::Metal1).front() == Rect(500, 0, 700, 600));
    EXPECT_THROW(cell.pinShape("B", layer::Metal1, Rect(0, 0, 10, 10)), GeometryError, "no pin B");
    EXPECT(cell.bbox() == Rect(0, 0, 700, 600));
}

CASE(layer_names_are_the_kits)
{
    EXPECT(layer::byName("ThickGateOx").number == 44);
    EXPECT(layer::byName("Activ").number == 1);
    EXPECT(layer::byName("Metal1.text").datatype == 25);
    EXPECT_THROW(layer::byName("Poly"), GeometryError, "unknown layer");
}

TEST_MAIN
