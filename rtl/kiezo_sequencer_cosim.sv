// Sequencer for Verilator in d_cosim

`timescale 1ns/1ps

// Carry the pins as one vector each way
// vlnggen orders a model's ports its own way, so d_cosim sees one input and
// one output vector, whose first element is the most significant bit.
module kiezo_sequencer_cosim (
    input  [3:0] inputs,
    output [5:0] outputs
);

    kiezo_sequencer sequencer (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .refresh  (inputs[1:0]),
        .s1       (outputs[5]),
        .s2       (outputs[4]),
        .s3       (outputs[3]),
        .blank    (outputs[2]),
        .ready    (outputs[1]),
        .comp_rst (outputs[0])
    );

endmodule
