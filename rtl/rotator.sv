module rotator (
    input  logic CLK,
    input  logic EN,
    output logic S1,
    output logic S2,
    output logic S3,
    output logic S4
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
    logic [4:1] state;

    always_ff @(posedge CLK or negedge run)
        if (!run)
            state <= 4'b0001;
        else
            state <= {state[3:1], ~|state[3:1]};

    // output drivers
    rotator_drive drive1 (.A(state[1]), .X(S1));
    rotator_drive drive2 (.A(state[2]), .X(S2));
    rotator_drive drive3 (.A(state[3]), .X(S3));
    rotator_drive drive4 (.A(state[4]), .X(S4));

endmodule

// synthesis swaps this for a kit buffer, so its ports carry the kit's pin names
module rotator_drive (
    input  logic A,
    output logic X
);

    assign X = A;

endmodule
