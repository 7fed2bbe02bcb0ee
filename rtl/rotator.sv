module rotator (
    input  logic CLK,
    input  logic EN,
    input  logic MODE,
    output logic S1,
    output logic S2,
    output logic S3,
    output logic S4,
    output logic T1,
    output logic T2,
    output logic T3,
    output logic T4,
    output logic T5,
    output logic T6,
    output logic T7,
    output logic T8,
    output logic T1O,
    output logic T3O,
    output logic T5O,
    output logic T7O,
    output logic MERGE,
    output logic SAMPLE
);

    // reset synchroniser
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge CLK or negedge EN)
        if (!EN)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // self-correcting ring
    logic [8:1] ring;
    logic [8:1] shifted;

    assign shifted = {ring[7:1], ~|ring[7:1]};

    always_ff @(posedge CLK or negedge run)
        if (!run)
            ring <= 8'b0000_0001;
        else
            ring <= shifted;

    // mode flop
    // no reset: whatever state power-up or an operating point leaves is replaced at the next wrap
    logic mode_state;
    logic mode_next;

    assign mode_next = (!run || ring[8]) ? MODE : mode_state;

    always_ff @(posedge CLK)
        mode_state <= mode_next;

    // state after the coming edge
    logic [8:1] ring_next;

    assign ring_next = run ? shifted : 8'b0000_0001;

    // registered lines
    // these lines combine the mode with R8 or R1, which move at the same edge as the mode, and a gate
    // decode could pulse there for the skew between the flops
    logic line1, line7, line8, line1_odd, sample_line;

    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            line1 <= 1'b1;
            line7 <= 1'b0;
            line8 <= 1'b0;
        end else begin
            line1 <= shifted[1] | (!mode_next & shifted[5]);
            line7 <= mode_next ? shifted[7] : shifted[4] | shifted[8];
            line8 <= mode_next & shifted[8];
        end

    always_ff @(posedge CLK) begin
        line1_odd <= mode_next & ring_next[1];
        sample_line <= !mode_next | ring_next[4] | ring_next[8];
    end

    // decoded lines
    // their ring inputs are low on both sides of the wrap, and the mode is steady at every other edge
    logic [4:1] stage1;
    logic line2, line3, line4, line5, line6, line3_odd, line5_odd, line7_odd;

    assign stage1 = ring[4:1] | ring[8:5];
    assign line2 = mode_state & ring[2];
    assign line3 = mode_state ? ring[3] : stage1[2];
    assign line4 = mode_state & ring[4];
    assign line5 = mode_state ? ring[5] : stage1[3];
    assign line6 = mode_state & ring[6];
    assign line3_odd = mode_state & ring[3];
    assign line5_odd = mode_state & ring[5];
    assign line7_odd = mode_state & ring[7];

    // output drivers
    rotator_drive drive_s1 (.A(stage1[1]), .X(S1));
    rotator_drive drive_s2 (.A(stage1[2]), .X(S2));
    rotator_drive drive_s3 (.A(stage1[3]), .X(S3));
    rotator_drive drive_s4 (.A(stage1[4]), .X(S4));
    rotator_drive drive_t1 (.A(line1), .X(T1));
    rotator_drive drive_t2 (.A(line2), .X(T2));
    rotator_drive drive_t3 (.A(line3), .X(T3));
    rotator_drive drive_t4 (.A(line4), .X(T4));
    rotator_drive drive_t5 (.A(line5), .X(T5));
    rotator_drive drive_t6 (.A(line6), .X(T6));
    rotator_drive drive_t7 (.A(line7), .X(T7));
    rotator_drive drive_t8 (.A(line8), .X(T8));
    rotator_drive drive_t1o (.A(line1_odd), .X(T1O));
    rotator_drive drive_t3o (.A(line3_odd), .X(T3O));
    rotator_drive drive_t5o (.A(line5_odd), .X(T5O));
    rotator_drive drive_t7o (.A(line7_odd), .X(T7O));
    rotator_drive drive_merge (.A(!mode_state), .X(MERGE));
    rotator_drive drive_sample (.A(sample_line), .X(SAMPLE));

endmodule

// synthesis swaps this for a kit buffer, so its ports carry the kit's pin names
module rotator_drive (
    input  logic A,
    output logic X
);

    assign X = A;

endmodule
