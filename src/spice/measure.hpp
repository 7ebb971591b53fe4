// ----------------------------------------------------------------------
// measure.hpp    Points read back from ngspice output
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/bench.hpp"

namespace kw {

struct DelayMeasure {
    double delay_ps = 0;
    double out_slew_ps = 0;      // table slew: 20 to 80 percent time over the derate
    bool output_rise = false;    // direction the output actually moved
};

// A deck shared by several conditions holds more points than one condition's plan, and its
// closing line gives the supply of the deck's header.
struct SharedDeck {
    double vdd = 0;
    std::size_t points = 0;
};

// Reads every expected point of a delay bench. Throws naming the source and the
// point on a point that did not settle, a failed measurement, an ngspice error
// line, a line of no known form, an unreadable line, a missing or repeated point,
// or an output without its closing line.
std::map<int, DelayMeasure> read_delay_output(const std::string &text, const std::string &source,
                                              const std::vector<BenchPoint> &points, double vdd,
                                              double slew_derate, const SharedDeck *shared = nullptr);

// Reads every expected point of a charge bench as input capacitance in fF
// (charge over swing). A charge of the wrong sign for its input edge is an error.
std::map<int, double> read_charge_output(const std::string &text, const std::string &source,
                                         const std::vector<BenchPoint> &points, double vdd,
                                         const SharedDeck *shared = nullptr);

// one stage of a timed chain, as ngspice ran it
struct ChainStageMeasure {
    double delay_ps = 0;
    double out_slew_ps = 0;      // 20 to 80 percent time over the derate
    bool output_rise = false;
};

struct ChainMeasure {
    double path_ps = 0;          // input to the last stage's output
    std::vector<ChainStageMeasure> stages;
};

struct ChainRuns {
    ChainMeasure rise, fall;     // by input edge
};

// Reads both runs of a chain deck; instances names each stage's on-path instance in path order.
// Throws naming the source, the run and, inside a stage's measures, the stage, on what
// read_delay_output refuses and on a stage measured out of order or not at all.
ChainRuns read_chain_output(const std::string &text, const std::string &source,
                            const std::vector<std::string> &instances, double vdd, double slew_derate);

// true for the line that closes a point's block in a delay, charge or chain output
// (kwpoint, kwcharge, kwchain or kwunsettled), whether or not its values are readable
bool ends_point(const std::string &line);

// "" when a delay or charge output holds a whole result for every point it began and a
// closing line that counts them, else the first problem with its point
std::string output_problem(const std::string &text);

}  // namespace kw
