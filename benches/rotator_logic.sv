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

    logic [17:0] lines;

    rotator core (
        .CLK(CLK), .EN(EN & power_on), .MODE(MODE),
        .S1(lines[0]), .S2(lines[1]), .S3(lines[2]), .S4(lines[3]),
        .T1(lines[4]), .T2(lines[5]), .T3(lines[6]), .T4(lines[7]),
        .T5(lines[8]), .T6(lines[9]), .T7(lines[10]), .T8(lines[11]),
        .T1O(lines[12]), .T3O(lines[13]), .T5O(lines[14]), .T7O(lines[15]),
        .MERGE(lines[16]), .SAMPLE(lines[17])
    );

    assign {SAMPLE, MERGE, T7O, T5O, T3O, T1O, T8, T7, T6, T5, T4, T3, T2, T1, S4, S3, S2, S1} = lines;

endmodule
