`timescale 1ns / 100fs

module rotator_reference (
    input  logic        clock,
    input  logic        enable,
    input  logic        mode_pin,
    output logic [18:1] expected,
    output logic        settled
);

    localparam int SYNC_CLOCKS = 2;

    int   phase;
    int   enabled_edges;
    logic mode;

    // EN low selects phase 1 at once, which is then held for the synchroniser's clocks after EN rises
    always @(posedge clock or negedge enable)
        if (!enable) begin
            enabled_edges <= 0;
            phase <= 1;
        end else if (enabled_edges < SYNC_CLOCKS)
            enabled_edges <= enabled_edges + 1;
        else
            phase <= phase == 8 ? 1 : phase + 1;

    // the mode is taken at every clock of the reset and at the wrap from phase 8 to phase 1
    always @(posedge clock)
        if (!enable || enabled_edges < SYNC_CLOCKS || phase == 8)
            mode <= mode_pin;

    // the lines that follow the mode are valid from the first rising edge after EN falls
    initial settled = 1'b0;

    always @(negedge enable)
        settled <= 1'b0;

    always @(posedge clock)
        settled <= 1'b1;

    function automatic logic [18:1] lines(int phase, logic mode);
        logic [8:1] ring;
        logic [4:1] stage1;
        logic [8:1] stage2;
        logic [4:1] odd;

        ring = 8'b1 << (phase - 1);
        stage1 = ring[4:1] | ring[8:5];
        if (mode) begin
            stage2 = ring;
            odd = {ring[7], ring[5], ring[3], ring[1]};
        end else begin
            stage2 = {1'b0, stage1[4], 1'b0, stage1[3], 1'b0, stage1[2], 1'b0, stage1[1]};
            odd = 4'b0000;
        end
        return {!mode | ring[4] | ring[8], !mode, odd, stage2, stage1};
    endfunction

    assign expected = lines(phase, mode);

endmodule
