`timescale 1ns / 100fs

module rotator_reference (
    input  logic       clock,
    input  logic       enable,
    output logic [4:1] expected
);

    localparam int SYNC_CLOCKS = 2;

    int high_output;
    int enabled_edges;

    // EN low selects S1 at once, and S1 is then held for the synchroniser's clocks after EN rises
    always @(posedge clock or negedge enable)
        if (!enable) begin
            enabled_edges <= 0;
            high_output <= 1;
        end else if (enabled_edges < SYNC_CLOCKS)
            enabled_edges <= enabled_edges + 1;
        else
            high_output <= high_output == 4 ? 1 : high_output + 1;

    always_comb
        for (int output_number = 1; output_number <= 4; output_number++)
            expected[output_number] = high_output == output_number;

endmodule
