`timescale 1ns / 1ns

// Co-simulation top for ngspice's d_cosim. The bridge may list ports in its
// own order, so the sequencer is wrapped in one input and one output vector.
// In the a-device's node lists the first node is the vector's top bit.
module wake_sequencer_cosim (
    input  logic [2:0] digital_in,
    output logic [3:0] digital_out
);

    wake_sequencer sequencer (
        .CLK(digital_in[2]),
        .RST_N(digital_in[1]),
        .EN(digital_in[0]),
        .BIAS_ON(digital_out[3]),
        .RELEASE(digital_out[2]),
        .BOOST(digital_out[1]),
        .READY(digital_out[0])
    );

endmodule
