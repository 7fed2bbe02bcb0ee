// Logic view of the rotator for whole-filter runs: rtl/rotator.sv in Icarus, run by ngspice's d_cosim
// through benches/rotator_logic.inc. The rotator's own bench proves the RTL and the synthesised netlist
// equal over all 256 ring states in both modes; the tone bench reads the filter with both views at every
// corner and its rows bound the difference.
`timescale 1ps/1ps

// The lines' delay after the clock edge is d_cosim's output delay in the view, not a delay here.
module rotator_logic (
    input  logic CLK,
    input  logic EN,
    input  logic MODE,
    output logic S1, S2, S3, S4,
    output logic T1, T2, T3, T4, T5, T6, T7, T8,
    output logic T1O, T3O, T5O, T7O,
    output logic MERGE, SAMPLE
);

    // a logic simulation starts with every flop unknown, where the transistors start from the operating
    // point's states; a first edge on EN puts the synchroniser and the ring in their reset state, and the
    // mode flop loads MODE at the first clock, as both do in silicon after EN rises
    logic power_on;
    initial begin
        power_on = 1'bx;
        #1 power_on = 1'b0;
        #1 power_on = 1'b1;
    end

    rotator core (
        .CLK(CLK), .EN(EN & power_on), .MODE(MODE), .S1(S1), .S2(S2), .S3(S3), .S4(S4),
        .T1(T1), .T2(T2), .T3(T3), .T4(T4), .T5(T5), .T6(T6), .T7(T7), .T8(T8),
        .T1O(T1O), .T3O(T3O), .T5O(T5O), .T7O(T7O), .MERGE(MERGE), .SAMPLE(SAMPLE)
    );

endmodule
