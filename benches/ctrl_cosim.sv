// Sequencer shell for co-simulation

// The shell takes the kit cell models' 10 ps resolution. ngspice's Icarus shim can't step
// back when the analog side rejects a step that the logic has already passed. It bears a
// reversal of one tick quietly, and at 1 ps the whole filter's tt run printed reversal errors.

// d_cosim passes one input vector and one output vector, so the shell packs
// ctrl's ports into one of each, in the order of the bench's subcircuit.
module ctrl_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

    // Unpack the inputs
    // The first node of d_cosim's vector is the highest bit.
    logic clk, en, rst_n;
    assign {clk, en, rst_n} = inputs;

    // Run the synthesised gates
    logic bias_en, rst, ready;
    // Connect every port by name
    ctrl sequencer (.*);

    // Pack the outputs
    assign outputs = {bias_en, rst, ready};

endmodule
