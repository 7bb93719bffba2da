// ---------------------------------------------------------------------------
// check.hpp -- minimal assertions for the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace check {

inline int failures = 0;
inline std::vector<std::pair<std::string, std::function<void()>>>& cases()
{
    static std::vector<std::pair<std::string, std::function<void()>>> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().emplace_back(name, std::move(body)); }
};

inline void fail(const std::string& what, const char* file, int line)
{
    ++failures;
    std::cerr << file << ":" << line << ": " << what << "\n";
}

inline int run()
{
    for (auto& [name, body] : cases()) {
        const int before = failures;
        try {
            body();
        } catch (const std::exception& error) {
            fail(name + " threw: " + error.what(), __FILE__, __LINE__);
        }
        std::cout << (failures == before ? "ok    " : "FAIL  ") << name << "\n";
    }
    std::cout << cases().size() << " cases, " << failures << " failed checks\n";
    return failures ? 1 : 0;
}

}  // namespace check

#define CASE(name)                                                   \
    static void name();                                              \
    static check::Register register_##name(#name, name);             \
    static void name()

#define EXPECT(condition)                                                            \
    do {                                                                             \
        if (!(condition)) check::fail("expected " #condition, __FILE__, __LINE__); \
    } while (0)

#define EXPECT_NEAR(value, wanted, tolerance)                                                                     \
    do {                                                                                                          \
        const double got_ = (value), want_ = (wanted);                                                            \
        if (std::fabs(got_ - want_) > (tolerance))                                                                \
            check::fail(std::string(#value " = ") + std::to_string(got_) + ", wanted " + std::to_string(want_), \
                        __FILE__, __LINE__);                                                                      \
    } while (0)

#define EXPECT_THROW(statement, type, fragment)                                                          \
    do {                                                                                                 \
        bool thrown_ = false;                                                                            \
        try {                                                                                            \
            statement;                                                                                   \
        } catch (const type& error_) {                                                                   \
            thrown_ = std::string(error_.what()).find(fragment) != std::string::npos;                    \
            if (!thrown_) check::fail(std::string("wrong message: ") + error_.what(), __FILE__, __LINE__); \
            thrown_ = true;                                                                              \
        }                                                                                                \
        if (!thrown_) check::fail("expected " #type " from " #statement, __FILE__, __LINE__);            \
    } while (0)

#define TEST_MAIN \
    int main() { return check::run(); }
