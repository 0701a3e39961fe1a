`timescale 1ps/1ps
// Conversion control for d_cosim

// The inputs are split in two vectors because ngspice's Icarus shim holds
// each port in one 32-bit word and corrupts bits past the 32nd. Icarus keeps
// the declaration order, and the first node of each port is its left index.
module tdc_ctrl_cosim (
    input  wire [0:4]  control,
    input  wire [0:31] samples,
    output wire [0:14] outputs
);

    wire [15:0] start_q, stop_q;
    wire [9:0]  code;

    // Number the samplers and code bits from the first node
    for (genvar k = 0; k < 16; k++) begin : sampler
        assign start_q[k] = samples[k];
        assign stop_q[k]  = samples[16 + k];
    end

    for (genvar k = 0; k < 10; k++) begin : code_bit
        assign outputs[2 + k] = code[k];
    end

    tdc_ctrl control_logic (
        .clk0      (control[0]),
        .clk8      (control[1]),
        .rst_n     (control[2]),
        .start_hit (control[3]),
        .stop_hit  (control[4]),
        .start_q   (start_q),
        .stop_q    (stop_q),
        .start_arm (outputs[0]),
        .stop_arm  (outputs[1]),
        .code      (code),
        .valid     (outputs[12]),
        .overflow  (outputs[13]),
        .ready     (outputs[14])
    );

endmodule
