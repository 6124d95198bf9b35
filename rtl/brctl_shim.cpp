// ------------------------------------------------------------------
// brctl_shim.cpp   brctl's Verilator model behind XSPICE d_cosim
// ------------------------------------------------------------------

#include <cstdint>
#include <memory>
#include <type_traits>
#include <vector>

#include "verilated.h"
#include "Vbrctl.h"

// cosim.h uses Digital_t without including its header
#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// ---- ports -------------------------------------------------------

struct Port {
    void*    data;
    unsigned width;
    uint64_t (*get)(const void*);
    void     (*set)(void*, uint64_t);
};

template <typename Storage>
uint64_t get_word(const void* data)
{
    return *static_cast<const Storage*>(data);
}

template <typename Storage>
void set_word(void* data, uint64_t word)
{
    *static_cast<Storage*>(data) = static_cast<Storage>(word);
}

template <int Msb, int Lsb, typename Storage>
Port make_port(Storage* data)
{
    static_assert(std::is_integral<Storage>::value, "ports wider than 64 bits are not handled");
    static_assert(Msb >= Lsb, "ascending port ranges are not handled");
    return Port{data, Msb - Lsb + 1, get_word<Storage>, set_word<Storage>};
}

unsigned count_bits(const std::vector<Port>& ports)
{
    unsigned bits = 0;
    for (const Port& port : ports)
        bits += port.width;
    return bits;
}

// ---- instance ----------------------------------------------------

// Output bits hold 0 or 1, so this marks a bit not yet reported
constexpr uint8_t unreported = 2;

// The model is declared after its context, so it is destroyed first.
struct Instance {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbrctl>           model;
    std::vector<Port>                 inputs;
    std::vector<Port>                 outputs;
    std::vector<uint8_t>              reported;
    bool                              announced = false;
};

Instance* instance_of(struct co_info* info)
{
    return static_cast<Instance*>(info->handle);
}

// ---- d_cosim calls -----------------------------------------------

// Bit 0 is the most significant bit of the first input port.
void accept_input(struct co_info* info, unsigned bit, Digital_t* value)
{
    if (value->state == UNKNOWN)
        return;

    for (const Port& port : instance_of(info)->inputs) {
        if (bit >= port.width) {
            bit -= port.width;
            continue;
        }
        uint64_t mask = uint64_t{1} << (port.width - 1 - bit);
        uint64_t word = port.get(port.data);
        port.set(port.data, value->state == ONE ? word | mask : word & ~mask);
        return;
    }
}

void step(struct co_info* info)
{
    Instance* instance = instance_of(info);
    instance->model->eval();

    // d_cosim passes on only the outputs that differ from its own copy,
    // and in a later transient of one circuit that copy can still hold
    // values of an earlier one, so a 1 reported at the first step may
    // never reach its bridge. Every output is therefore first reported
    // as unknown, which leaves that copy unknown for every bit, and its
    // level follows at the next step, a picosecond or so later.
    if (!instance->announced) {
        instance->announced = true;
        for (unsigned bit = 0; bit < instance->reported.size(); ++bit) {
            Digital_t value = {UNKNOWN, STRONG};
            (*info->out_fn)(info, bit, &value);
        }
        return;
    }

    unsigned bit = 0;
    for (const Port& port : instance->outputs) {
        uint64_t word = port.get(port.data);
        for (unsigned position = port.width; position > 0; --position, ++bit) {
            uint8_t level = (word >> (position - 1)) & 1u;
            if (level == instance->reported[bit])
                continue;
            instance->reported[bit] = level;
            Digital_t value = {level ? ONE : ZERO, STRONG};
            (*info->out_fn)(info, bit, &value);
        }
    }
}

void cleanup(struct co_info* info)
{
    Instance* instance = instance_of(info);
    if (!instance)
        return;
    instance->model->final();
    delete instance;
    info->handle = nullptr;
}

}  // namespace

// ---- setup -------------------------------------------------------

// d_cosim calls this at the start of every transient, so every call
// builds a fresh model and reports all outputs at its first step.
// d_cosim calls the cleanup only when the circuit is reset or removed,
// so each transient without a reset leaves its model allocated.
extern "C" void Cosim_setup(struct co_info* info)
{
    Instance* instance = new Instance;
    instance->context.reset(new VerilatedContext);
    instance->model.reset(new Vbrctl{instance->context.get()});
    Vbrctl& model = *instance->model;

    // port lists in the model's declaration order
#define VL_DATA(size, name, msb, lsb) instance->inputs.push_back(make_port<msb, lsb>(&model.name));
#include "inputs.h"
#undef VL_DATA
#define VL_DATA(size, name, msb, lsb) instance->outputs.push_back(make_port<msb, lsb>(&model.name));
#include "outputs.h"
#undef VL_DATA

    instance->reported.assign(count_bits(instance->outputs), unreported);

    info->in_count    = count_bits(instance->inputs);
    info->out_count   = count_bits(instance->outputs);
    info->inout_count = 0;
    info->handle      = instance;
    info->in_fn       = accept_input;
    info->step        = step;
    info->cleanup     = cleanup;
    // brctl has no delays, so the model only moves on new input
    info->method      = After_input;
}
