#include "app/characterise.h"
#include "app/commands.h"
#include "app/mapping.h"

#include <exception>
#include <iostream>

namespace {

const char* usage = R"(usage: windowfit COMMAND [ARGUMENTS]

  op DECK [--exact]         DC operating point of a linear deck
  lint DECK                 topology check alone
  tran DECK [--method be|trap] [--fixed-step] [--corner C]
                            transient analysis; prints each .meas in seconds,
                            transistors from the device tables of corner C
  bench dc DIR [--runs D]   windowfit against ngspice .op on every deck of DIR
  bench mna [--sizes N...]  factor-and-solve time of resistor ladders
  bench tran DIR [--runs D] windowfit against ngspice .meas on every deck of DIR
  bench recursion           fixed-step RC ladders against the exact recursion
  bench sample CONFIG --corner C
                            the sample cells on the kit's grids in windowfit and
                            ngspice, time and worst error
  bench chain DIR --corner C
                            inverter chains of DIR/C against ngspice at corner C
  bench path CONFIG --corner C
                            every pin class's cut of a macro in windowfit and
                            ngspice, and the cut against merged loads and one
                            more level of fanout in ngspice
  extract CONFIG [--corner C ...]
                            pin classes of a macro and a setup and a hold
                            path deck of each at its corners
  characterise CONFIG [--corner C ...]
                            the sample library of CONFIG at its corners
  pending check FILE        rows that may not stand on the pending list
  pending left-out FILE GENERATED...
                            the left-out parts a run wrote against the list
  map LIBERTY DESIGN --top NAME [--work D]
                            yosys maps the design onto the library's cells;
                            fails on a cell outside the library, a cell
                            function unlike the kit's or an unproven equivalence
)";

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    std::vector<std::string> arguments(argv + 2, argv + argc);
    try {
        if (command == "op")
            return windowfit::app::command_op(arguments);
        if (command == "lint")
            return windowfit::app::command_lint(arguments);
        if (command == "bench")
            return windowfit::app::command_bench(arguments);
        if (command == "pending")
            return windowfit::app::command_pending(arguments);
        if (command == "tran")
            return windowfit::app::command_tran(arguments);
        if (command == "extract")
            return windowfit::app::command_extract(arguments);
        if (command == "characterise")
            return windowfit::app::command_characterise(arguments);
        if (command == "map")
            return windowfit::app::command_map(arguments);
        if (command == "help" || command == "--help" || command == "-h") {
            std::cout << usage;
            return 0;
        }
        std::cerr << "windowfit: unknown command " << command << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "windowfit " << command << ": " << error.what() << "\n";
        return 1;
    }
}
