`timescale 1ns / 1ps

module ninring_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

// the kit's gate in the flow, a latch model in simulation
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clk) enable_held = enable;
    end

    assign gated_clk = clk & enable_held;
`endif

endmodule
