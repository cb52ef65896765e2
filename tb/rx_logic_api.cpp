// ------------------------------------------------------------------
// rx_logic_api.cpp: C entry points of the Verilated lane logic
// ------------------------------------------------------------------
#include <cstdint>

#include "Vrx_logic.h"
#include "verilated.h"

namespace {

struct Logic {
    VerilatedContext context;
    Vrx_logic        model{&context};
};

Vrx_logic &top(void *handle) { return static_cast<Logic *>(handle)->model; }

}  // namespace

extern "C" {

// ---------------------------------------------------------------- life
void *rx_create(void) {
    Logic *logic = new Logic;
    Vrx_logic &model = logic->model;
    model.pclk    = 0;
    model.clk312  = 0;
    model.presetn = 1;
    model.psel    = 0;
    model.penable = 0;
    model.pwrite  = 0;
    model.paddr   = 0;
    model.pwdata  = 0;
    model.data    = 0;
    model.eval();
    return logic;
}

void rx_destroy(void *handle) {
    Logic *logic = static_cast<Logic *>(handle);
    logic->model.final();
    delete logic;
}

// ---------------------------------------------------------------- inputs
void rx_reset(void *handle, int presetn) {
    top(handle).presetn = presetn ? 1 : 0;
    top(handle).eval();
}

void rx_apb(void *handle, int psel, int penable, int pwrite, uint32_t paddr, uint32_t pwdata) {
    Vrx_logic &model = top(handle);
    model.psel    = psel ? 1 : 0;
    model.penable = penable ? 1 : 0;
    model.pwrite  = pwrite ? 1 : 0;
    model.paddr   = paddr & 0xFFu;
    model.pwdata  = pwdata;
    model.eval();
}

// ---------------------------------------------------------------- clock edges
void rx_pclk(void *handle, int level) {
    top(handle).pclk = level ? 1 : 0;
    top(handle).eval();
}

// data is set with the edge, as the demux holds it around the rising edge
void rx_clk312(void *handle, int level, uint32_t data) {
    Vrx_logic &model = top(handle);
    if (level) model.data = data;
    model.clk312 = level ? 1 : 0;
    model.eval();
}

// ---------------------------------------------------------------- outputs
uint32_t rx_prdata(void *handle) { return top(handle).prdata; }

// boost 3:0, h1 9:4, trim0 15:10, trim1 21:16, trim2 27:22, trim3 33:28,
// cal 34, force 35, force_sel 37:36, div_reset 38, idle 39, pready 40, pslverr 41
uint64_t rx_outputs(void *handle) {
    Vrx_logic &model = top(handle);
    uint64_t bits = 0;
    bits |= static_cast<uint64_t>(model.boost & 0xFu);
    bits |= static_cast<uint64_t>(model.h1 & 0x3Fu) << 4;
    bits |= static_cast<uint64_t>(model.trim0 & 0x3Fu) << 10;
    bits |= static_cast<uint64_t>(model.trim1 & 0x3Fu) << 16;
    bits |= static_cast<uint64_t>(model.trim2 & 0x3Fu) << 22;
    bits |= static_cast<uint64_t>(model.trim3 & 0x3Fu) << 28;
    bits |= static_cast<uint64_t>(model.cal & 1u) << 34;
    bits |= static_cast<uint64_t>(model.force_enable & 1u) << 35;
    bits |= static_cast<uint64_t>(model.force_sel & 3u) << 36;
    bits |= static_cast<uint64_t>(model.div_reset & 1u) << 38;
    bits |= static_cast<uint64_t>(model.idle & 1u) << 39;
    bits |= static_cast<uint64_t>(model.pready & 1u) << 40;
    bits |= static_cast<uint64_t>(model.pslverr & 1u) << 41;
    return bits;
}

}  // extern "C"
