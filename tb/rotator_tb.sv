`timescale 1ns / 100fs

// RING names the ring flops' outputs R8..R1 and MODE_FLOP the mode flop's output, in both the RTL and the
// synthesised netlist
`ifndef RING
`define RING dut.ring
`endif
`ifndef MODE_FLOP
`define MODE_FLOP dut.mode_state
`endif

module rotator_tb;

    localparam realtime PERIOD = 15.625ns;
    localparam realtime NEAR_EDGE = 50ps;
    localparam int LOW_CLOCKS = 4;
    localparam int RUN_CLOCKS = 20;
    localparam int ONE_HOT_CLOCKS = 8;
    localparam int STATE_CLOCKS = 24;
    localparam int CHANGE_CLOCKS = 12;
    localparam int RANDOM_RELEASES = 16;
    parameter int CLOCK_LIMIT = 40000;

    // line masks, bits S1..S4, T1..T8, T1O T3O T5O T7O, MERGE, SAMPLE from bit 1 up
    localparam logic [18:1] EVERY_LINE = '1;
    localparam logic [18:1] STAGE1_LINES = 18'h0000f;
    localparam logic [18:1] FIXED_IN_RESET = 18'h0efff;

    logic CLK = 1'b0;
    logic EN;
    logic MODE;
    logic S1, S2, S3, S4;
    logic T1, T2, T3, T4, T5, T6, T7, T8;
    logic T1O, T3O, T5O, T7O;
    logic MERGE, SAMPLE;
    logic [18:1] outputs;
    logic [18:1] expected;
    logic settled;

    int failures;
    int checks;
    int clocks;
    int seed = 1;
    bit watch;
    logic [8:1] forced;
    logic last_merge;
    string phase = "start";

    assign outputs = {SAMPLE, MERGE, T7O, T5O, T3O, T1O, T8, T7, T6, T5, T4, T3, T2, T1, S4, S3, S2, S1};

    rotator dut (.CLK, .EN, .MODE, .S1, .S2, .S3, .S4, .T1, .T2, .T3, .T4, .T5, .T6, .T7, .T8,
                 .T1O, .T3O, .T5O, .T7O, .MERGE, .SAMPLE);

    rotator_reference reference (.clock(CLK), .enable(EN), .mode_pin(MODE), .expected, .settled);

    always #(PERIOD / 2) CLK = ~CLK;

    // cycle bound
    always @(posedge CLK) begin
        clocks++;
        if (clocks > CLOCK_LIMIT)
            $fatal(1, "rotator_tb: still running after %0d clocks", CLOCK_LIMIT);
    end

    function automatic string show(logic [18:1] lines);
        return $sformatf("S4..S1 %b, T8..T1 %b, T7O..T1O %b, MERGE %b, SAMPLE %b",
                         lines[4:1], lines[12:5], lines[16:13], lines[17], lines[18]);
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns, %s: %s", $realtime, phase, message);
    endtask

    // masked lines are not compared
    task automatic check(logic [18:1] wanted, logic [18:1] mask, string rule);
        checks++;
        if (((outputs ^ wanted) & mask) !== 18'b0)
            fail($sformatf("%s where %s gives %s", show(outputs), rule, show(wanted & mask)));
    endtask

    // every output is sampled mid-cycle, at the falling clock edge
    always @(negedge CLK)
        if (watch) begin
            if (EN === 1'b0 && !settled)
                check(expected, FIXED_IN_RESET, "EN low");
            else
                check(expected, EVERY_LINE, "the reference model");
        end

    // the mode flop may change only on the way into R1, so MERGE may change only where the ring is at R1
    always @(negedge CLK) begin
        if (!$isunknown({MERGE, last_merge}) && MERGE !== last_merge && `RING !== 8'b0000_0001) begin
            checks++;
            fail($sformatf("MERGE changes from %b to %b with the ring at %b", last_merge, MERGE, `RING));
        end
        last_merge = MERGE;
    end

    task automatic load(logic [8:1] state, bit unknown_mode);
        forced = state;
        force `RING = forced;
        if (unknown_mode)
            force `MODE_FLOP = 1'bx;
        #(NEAR_EDGE);
        checks++;
        if (`RING !== state)
            fail($sformatf("forcing state %b shows %b on the ring", state, `RING));
`ifndef NETLIST
        // a released variable keeps the forced value until the next rising edge assigns it
        release `RING;
        release `MODE_FLOP;
`endif
        @(posedge CLK);
        #(NEAR_EDGE);
`ifdef NETLIST
        // the kit flops keep their state inside a primitive, which nothing can deposit into, so the
        // nets stay forced across the edge and the flops take the next state from them
        release `RING;
        release `MODE_FLOP;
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

    // MODE takes a new value at every clock of the reset, ending on the given one
    task automatic hold_enable_low(realtime offset, logic mode);
        @(negedge CLK);
        #(PERIOD / 2 + offset);
        phase = $sformatf("EN low from %0.3f ns after the edge", offset);
        EN = 1'b0;
        for (int clock = LOW_CLOCKS; clock >= 1; clock--) begin
            @(negedge CLK);
            MODE = clock % 2 ? mode : !mode;
        end
    endtask

    // from a forced ring state with EN high, the ring is compared with the reference once it is one-hot
    task automatic ring_from(logic [8:1] state, bit unknown_mode);
        logic [8:1] ring;
        logic [8:1] previous;
        bit one_hot = 0;

        @(negedge CLK);
        load(state, unknown_mode);
        for (int clock = 1; clock <= STATE_CLOCKS; clock++) begin
            @(negedge CLK);
            ring = `RING;
            checks++;
            if ($isunknown(ring))
                fail($sformatf("clock %0d, the ring is unknown (%b)", clock, ring));
            else if (!one_hot) begin
                if ($onehot(ring)) begin
                    one_hot = 1;
                    for (int position = 1; position <= 8; position++)
                        if (ring[position])
                            reference.phase = position;
                    if (unknown_mode)
                        reference.mode = 1'bx;
                end else if (clock >= ONE_HOT_CLOCKS)
                    fail($sformatf("clock %0d, the ring is %b, not one-hot after %0d clocks",
                                   clock, ring, ONE_HOT_CLOCKS));
            end else if (ring !== {previous[7:1], previous[8]})
                fail($sformatf("clock %0d, the ring goes from %b to %b", clock, previous, ring));
            // the reference's output assignment has not yet followed a phase set in this time step
            if (one_hot)
                check(reference.lines(reference.phase, reference.mode),
                      $isunknown(reference.mode) ? STAGE1_LINES : EVERY_LINE, "the reference model");
            previous = ring;
        end
        if ($isunknown(reference.mode))
            fail("the reference took no mode");
    endtask

    // MODE changes in the given phase and must only take effect at the next wrap
    task automatic change_mode(int position);
        while (reference.phase != position)
            @(negedge CLK);
        phase = $sformatf("MODE to %b in phase %0d", !MODE, position);
        MODE = !MODE;
        repeat (CHANGE_CLOCKS) @(negedge CLK);
    endtask

    realtime offset;

    initial begin
        // power-up: every flop starts unknown, and so do EN and MODE
        phase = "reset";
        #1ns;
        checks++;
        if (!$isunknown({S4, S3, S2, S1}))
            fail($sformatf("S4..S1 are %b before any reset, so a missing reset cannot show", {S4, S3, S2, S1}));

        // no reset clock is allowed, because the reset is asynchronous; the mode is taken at the first edge
        EN = 1'b0;
        MODE = 1'b1;
        #(PERIOD / 4);
        check(expected, FIXED_IN_RESET, "EN low");
        watch = 1;
        repeat (2 * LOW_CLOCKS) @(negedge CLK);

        // release at and near the clock edges, then at random points of the cycle, in both modes
        release_enable("release just before the edge", -NEAR_EDGE);
        hold_enable_low(PERIOD / 4, 1'b0);
        release_enable("release just after the edge", NEAR_EDGE);
        hold_enable_low(-PERIOD / 4, 1'b1);
        release_enable("release in the low phase", -PERIOD / 4);
        hold_enable_low(NEAR_EDGE, 1'b0);
        release_enable("release in the high phase", PERIOD / 4);
        for (int release_number = 1; release_number <= RANDOM_RELEASES; release_number++) begin
            offset = ($unsigned($random(seed)) % 1000 - 499.5) / 1000.0 * (PERIOD - 4 * NEAR_EDGE);
            hold_enable_low(offset / 2, release_number % 2);
            release_enable($sformatf("release %0d at %0.3f ns from the edge", release_number, offset), offset);
        end

        // MODE changed in every phase, both ways
        for (int position = 1; position <= 8; position++) begin
            change_mode(position);
            change_mode(position);
        end

        // every ring state with EN high in both modes, first with the mode known, then with it unknown
        for (int unknown_mode = 0; unknown_mode <= 1; unknown_mode++)
            for (int mode = 0; mode <= 1; mode++) begin
                hold_enable_low(PERIOD / 4, mode);
                release_enable($sformatf("EN high in mode %0d", mode), PERIOD / 4);
                watch = 0;
                for (int state = 0; state < 256; state++) begin
                    phase = $sformatf("ring from %b in mode %0d", state[7:0], mode);
                    if (unknown_mode)
                        phase = {phase, " with the mode flop unknown"};
                    ring_from(state[7:0], unknown_mode);
                end
                watch = 1;
            end

        phase = "EN low at the end";
        EN = 1'b0;
        @(negedge CLK);
        repeat (LOW_CLOCKS) @(negedge CLK);
        watch = 0;

        $display("rotator_tb: %0d checks, %0d failed, %0d clocks", checks, failures, clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
