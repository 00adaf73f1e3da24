// Verilator's own vl_finish prints a line on standard output, which the bench keeps for its figures.
#include "verilated.h"

void vl_finish(const char*, int, const char*) {
    Verilated::threadContextp()->gotFinish(true);
}
