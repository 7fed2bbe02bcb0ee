`timescale 1ns / 100fs

// RING names the four ring flops' outputs, S4..S1, in both the RTL and the synthesised netlist
`ifndef RING
`define RING dut.state
`endif

module rotator_tb;

    localparam realtime PERIOD = 15.625ns;
    localparam realtime NEAR_EDGE = 50ps;
    localparam int LOW_CLOCKS = 4;
    localparam int RUN_CLOCKS = 12;
    localparam int ONE_HOT_CLOCKS = 4;
    localparam int RANDOM_RELEASES = 16;
    parameter int CLOCK_LIMIT = 2000;

    logic CLK = 1'b0;
    logic EN;
    logic S1, S2, S3, S4;
    logic [4:1] outputs;
    logic [4:1] expected;

    int failures;
    int checks;
    int clocks;
    int seed = 1;
    bit watch;
    logic [4:1] forced;
    string phase = "start";

    assign outputs = {S4, S3, S2, S1};

    rotator dut (.CLK, .EN, .S1, .S2, .S3, .S4);

    rotator_reference reference (.clock(CLK), .enable(EN), .expected);

    always #(PERIOD / 2) CLK = ~CLK;

    // cycle bound
    always @(posedge CLK) begin
        clocks++;
        if (clocks > CLOCK_LIMIT)
            $fatal(1, "rotator_tb: still running after %0d clocks", CLOCK_LIMIT);
    end

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns, %s: %s", $realtime, phase, message);
    endtask

    task automatic check(logic [4:1] wanted, string rule);
        checks++;
        if ($isunknown(outputs))
            fail($sformatf("S4..S1 are %b, unknown where %s gives %b", outputs, rule, wanted));
        else if (outputs !== wanted)
            fail($sformatf("S4..S1 are %b where %s gives %b", outputs, rule, wanted));
    endtask

    // every output is sampled mid-cycle, at the falling clock edge
    always @(negedge CLK)
        if (watch) begin
            if (EN === 1'b0)
                check(4'b0001, "EN low");
            else
                check(expected, "the reference model");
        end

    task automatic load(logic [4:1] state);
        forced = state;
        force `RING = forced;
        #(NEAR_EDGE);
        checks++;
        if (outputs !== state)
            fail($sformatf("forcing state %b shows %b at S4..S1", state, outputs));
`ifndef NETLIST
        // a released variable keeps the forced value until the next rising edge assigns it
        release `RING;
`endif
        @(posedge CLK);
        #(NEAR_EDGE);
`ifdef NETLIST
        // the kit flops keep their state inside a primitive, which nothing can deposit into, so the
        // ring's nets stay forced across the edge and the flops take the next state from them
        release `RING;
`endif
    endtask

    // EN rises at the given offset from a rising clock edge, within half a period either side
    task automatic release_enable(string name, realtime offset);
        @(negedge CLK);
        #(PERIOD / 2 + offset);
        phase = name;
        EN = 1'b1;
        repeat (RUN_CLOCKS) @(negedge CLK);
    endtask

    task automatic hold_enable_low(realtime offset);
        @(negedge CLK);
        #(PERIOD / 2 + offset);
        phase = $sformatf("EN low from %0.3f ns after the edge", offset);
        EN = 1'b0;
        repeat (LOW_CLOCKS) @(negedge CLK);
    endtask

    task automatic ring_from(logic [4:1] state);
        logic [4:1] previous;
        int first_one_hot = 0;

        @(negedge CLK);
        load(state);
        for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
            @(negedge CLK);
            checks++;
            if ($isunknown(outputs))
                fail($sformatf("clock %0d, S4..S1 are unknown (%b)", clock, outputs));
            else if (first_one_hot == 0) begin
                if ($onehot(outputs))
                    first_one_hot = clock;
                else if (clock >= ONE_HOT_CLOCKS)
                    fail($sformatf("clock %0d, S4..S1 are %b, not one-hot after %0d clocks",
                                   clock, outputs, ONE_HOT_CLOCKS));
            end else if (outputs !== {previous[3:1], previous[4]})
                fail($sformatf("clock %0d, S4..S1 go from %b to %b", clock, previous, outputs));
            previous = outputs;
        end
    endtask

    realtime offset;

    initial begin
        // power-up: every flop starts unknown, and so does EN
        phase = "reset";
        #1ns;
        checks++;
        if (!$isunknown(outputs))
            fail($sformatf("S4..S1 are %b before any reset, so a missing reset cannot show", outputs));

        // no reset clock is allowed, because the reset is asynchronous
        EN = 1'b0;
        #(PERIOD / 4);
        check(4'b0001, "EN low");
        watch = 1;
        repeat (2 * LOW_CLOCKS) @(negedge CLK);

        // release at and near the clock edges, then at random points of the cycle
        release_enable("release just before the edge", -NEAR_EDGE);
        hold_enable_low(PERIOD / 4);
        release_enable("release just after the edge", NEAR_EDGE);
        hold_enable_low(-PERIOD / 4);
        release_enable("release in the low phase", -PERIOD / 4);
        hold_enable_low(NEAR_EDGE);
        release_enable("release in the high phase", PERIOD / 4);
        for (int release_number = 1; release_number <= RANDOM_RELEASES; release_number++) begin
            offset = ($unsigned($random(seed)) % 1000 - 499.5) / 1000.0 * (PERIOD - 4 * NEAR_EDGE);
            hold_enable_low(offset / 2);
            release_enable($sformatf("release %0d at %0.3f ns from the edge", release_number, offset), offset);
        end

        // every ring state with EN high
        watch = 0;
        for (int state = 0; state < 16; state++) begin
            phase = $sformatf("ring from %b", state[3:0]);
            ring_from(state[3:0]);
        end

        phase = "EN low at the end";
        EN = 1'b0;
        @(negedge CLK);
        watch = 1;
        repeat (LOW_CLOCKS) @(negedge CLK);
        watch = 0;

        $display("rotator_tb: %0d checks, %0d failed, %0d clocks", checks, failures, clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
