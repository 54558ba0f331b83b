#include <memory>

#include "Vmodel_top.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto top = std::make_unique<Vmodel_top>(context.get());

    // half a period of the 16 MHz clock, in the 1 ps precision of the model
    top->clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        context->timeInc(31250);
        top->clk = !top->clk;
        top->eval();
    }
    top->final();
    return 0;
}
