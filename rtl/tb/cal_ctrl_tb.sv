// Self-checking testbench of the calibration controller
`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD = 312.5;
    localparam int LOCK_CLOCKS = 128;
    localparam int BIT_CLOCKS = 132;
    localparam int SEARCH_CLOCKS = LOCK_CLOCKS + 5 * BIT_CLOCKS;
    localparam int HANDOVER_CLOCKS = 16;
    localparam int HANDBACK_CLOCKS = 16;
    localparam int TRACE_CLOCKS = SEARCH_CLOCKS + HANDBACK_CLOCKS + 24;
    localparam int SYNC_CLOCKS = 2;
    // trim_ext passes two synchroniser flops, the code register and the output register
    localparam int WORD_CLOCKS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_sel = 1'b0;
    logic [4:0] trim_ext = 5'd0;
    logic       cmp_out;
    logic [4:0] trim;
    logic       cal_done, cal_en, sel_dac, det_rst, det_sel, cmp_store, cmp_latch;
    logic [3:0] dac_up, dac_down;

    int failures = 0;
    logic [19:0] reference [TRACE_CLOCKS];
    int reset_unknown = 0;
    int target = 0;

    cal_ctrl dut (.*);

    // Clock, which a test can hold at either level
    logic clock_enable = 1'b1;
    logic clock_hold = 1'b0;
    always #(PERIOD / 2) if (clock_enable || clk != clock_hold) clk = ~clk;

    // Filter model: the corner is above target when the trial code exceeds the right one
    assign cmp_out = (trim > target[4:0]);

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    function automatic logic [19:0] packed_outputs();
        return {trim, cal_done, cal_en, sel_dac, dac_up, dac_down, det_rst, det_sel, cmp_store, cmp_latch};
    endfunction

    task automatic count_unknown(input string when);
        logic [19:0] outputs;
        outputs = packed_outputs();
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) reset_unknown++;
        if ($isunknown(outputs)) $display("unknown output %b %s", outputs, when);
    endtask

    // Compare each output with its expected value, one check an output
    task automatic check_outputs(input logic [19:0] want, input string when);
        logic [19:0] got;
        got = packed_outputs();
        check(got[19:15] === want[19:15], $sformatf("%s: trim %0d, want %0d", when, got[19:15], want[19:15]));
        check(got[14] === want[14], $sformatf("%s: cal_done %b, want %b", when, got[14], want[14]));
        check(got[13] === want[13], $sformatf("%s: cal_en %b, want %b", when, got[13], want[13]));
        check(got[12] === want[12], $sformatf("%s: sel_dac %b, want %b", when, got[12], want[12]));
        check(got[11:8] === want[11:8], $sformatf("%s: dac_up %b, want %b", when, got[11:8], want[11:8]));
        check(got[7:4] === want[7:4], $sformatf("%s: dac_down %b, want %b", when, got[7:4], want[7:4]));
        check(got[3] === want[3], $sformatf("%s: det_rst %b, want %b", when, got[3], want[3]));
        check(got[2] === want[2], $sformatf("%s: det_sel %b, want %b", when, got[2], want[2]));
        check(got[1] === want[1], $sformatf("%s: cmp_store %b, want %b", when, got[1], want[1]));
        check(got[0] === want[0], $sformatf("%s: cmp_latch %b, want %b", when, got[0], want[0]));
    endtask

    // Outputs in reset, and in the done state with a given word
    function automatic logic [19:0] reset_outputs();
        return {5'd16, 1'b0, 1'b0, 1'b0, 4'b0000, 4'b0000, 1'b1, 1'b0, 1'b1, 1'b0};
    endfunction

    function automatic logic [19:0] idle_outputs(input logic [4:0] word);
        return {word, 1'b1, 1'b0, 1'b0, 4'b0000, 4'b0000, 1'b1, 1'b0, 1'b1, 1'b0};
    endfunction

    task automatic power_up();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 count_unknown("in reset");
        @(negedge clk) rst_n = 1'b1;
    endtask

    // Phase lengths within one bit, from the registered controls
    task automatic check_bit_phases(input int bit_index);
        int store = 0, track = 0, latch = 0, tap_reset = 0, out_reset = 0;
        bit seen_store = 0;
        for (int clock = 0; clock < BIT_CLOCKS; clock++) begin
            @(posedge clk);
            #1;
            // The last sample of the last bit already shows the done state
            if (clock == BIT_CLOCKS - 1 && bit_index == 0) break;
            if (cmp_store) begin
                store++;
                seen_store = 1;
                check(!det_sel && !det_rst, "detectors not on the tap and tracking during storage");
            end
            if (det_rst && !det_sel && !seen_store) tap_reset++;
            if (det_rst && det_sel) out_reset++;
            if (det_sel && !det_rst && !cmp_latch) track++;
            if (cmp_latch) latch++;
            check(sel_dac && cal_en, "tone path off during the search");
        end
        check(tap_reset == 2, $sformatf("bit %0d: %0d clocks of detector reset before storage, want 2", bit_index, tap_reset));
        check(store == 52, $sformatf("bit %0d: %0d clocks of offset storage, want 52", bit_index, store));
        check(out_reset == 2, $sformatf("bit %0d: %0d clocks of reset on the output, want 2", bit_index, out_reset));
        check(track == 64, $sformatf("bit %0d: %0d clocks of tracking, want 64", bit_index, track));
        check(latch == 2, $sformatf("bit %0d: %0d clocks of latch, want 2", bit_index, latch));
    endtask

    function automatic int cells_on(input logic [3:0] cells);
        int count = 0;
        for (int index = 0; index < 4; index++) count += cells[index];
        return count;
    endfunction

    // Staircase: cells on follow 0 1 2 3 4 3 2 1, up in the first half period and down in the second
    task automatic check_staircase();
        int expected[16] = '{0, 1, 2, 3, 4, 3, 2, 1, 0, 1, 2, 3, 4, 3, 2, 1};
        int level[48];
        int direction[48];
        int start = -1;
        for (int clock = 0; clock < 48; clock++) begin
            @(posedge clk);
            #1;
            level[clock] = cells_on(dac_up | dac_down);
            direction[clock] = (dac_up != 4'b0000) ? 1 : (dac_down != 4'b0000) ? -1 : 0;
            check((dac_up & dac_down) == 4'b0000, "a cell steered up and down at once");
            check((dac_up | dac_down) == 4'((5'b1 << level[clock]) - 1),
                  $sformatf("cells on %b are not a thermometer code", dac_up | dac_down));
        end
        for (int clock = 1; clock < 32 && start < 0; clock++)
            if (level[clock - 1] == 0 && direction[clock] == 1) start = clock - 1;
        check(start >= 0, "no start of a positive half period found");
        if (start >= 0)
            for (int step = 0; step < 16; step++) begin
                check(level[start + step] == expected[step],
                      $sformatf("step %0d: %0d cells on, want %0d", step, level[start + step], expected[step]));
                check(direction[start + step] == ((step % 8 == 0) ? 0 : (step < 8) ? 1 : -1),
                      $sformatf("step %0d: wrong direction", step));
            end
    endtask

    // The mux returns to the signal at once, and the DAC stays on for the hand-back
    task automatic check_handback();
        int powered = 0;
        check(!sel_dac, "mux still on the DAC when the search ended");
        while (cal_en && powered < HANDBACK_CLOCKS + 5) begin
            @(posedge clk);
            #1 powered++;
            check(!sel_dac, "mux back on the DAC during the hand-back");
        end
        check(powered >= HANDBACK_CLOCKS - 1 && powered <= HANDBACK_CLOCKS + 1,
              $sformatf("DAC powered %0d clocks after the mux left it, want %0d", powered, HANDBACK_CLOCKS));
    endtask

    // The DAC runs before the mux hands it the slave
    task automatic check_handover();
        int powered = 0;
        wait (cal_en);
        #1;
        while (!sel_dac && powered < HANDOVER_CLOCKS + 5) begin
            @(posedge clk);
            #1 powered++;
        end
        check(powered >= HANDOVER_CLOCKS - 1 && powered <= HANDOVER_CLOCKS + 1,
              $sformatf("mux took the DAC %0d clocks after it powered up, want %0d", powered, HANDOVER_CLOCKS));
    endtask

    task automatic run_search(input int wanted);
        int clocks = 0;
        target = wanted;
        power_up();
        check_handover();

        // Lock with code 16
        #1 check(trim == 5'd16, $sformatf("trim %0d during lock, want 16", trim));
        check(!cal_done, "cal_done during lock");

        // Step to the end of the search
        while (!cal_done && clocks < SEARCH_CLOCKS + 50) begin
            @(posedge clk);
            #1 clocks++;
        end
        check(cal_done, $sformatf("target %0d: cal_done never rose", wanted));
        check_handback();
        check(trim == wanted[4:0], $sformatf("target %0d: search ended at %0d", wanted, trim));
        check(!cal_en && !sel_dac && dac_up == 4'b0000 && dac_down == 4'b0000,
              "calibration blocks still on after the search");
    endtask

    task automatic check_done_time();
        realtime released;
        target = 11;
        power_up();
        released = $realtime;
        wait (cal_done);
        check(($realtime - released) < 400_000.0,
              $sformatf("cal_done %0.1f us after reset release", ($realtime - released) / 1000.0));
        check(($realtime - released) > (SEARCH_CLOCKS - 2) * PERIOD, "search shorter than its phases");
    endtask

    task automatic check_bits();
        target = 19;
        power_up();
        check(cmp_store, "offset storage not held during lock");

        // Skip the first bit from its output reset, then check the next bits whole
        wait (det_sel);
        #1;
        repeat (68) @(posedge clk);
        for (int bit_index = 3; bit_index >= 0; bit_index--) check_bit_phases(bit_index);
    endtask

    task automatic check_external_first();
        trim_sel = 1'b1;
        trim_ext = 5'd7;
        power_up();
        repeat (6) @(posedge clk);
        #1;
        check(cal_done, "cal_done low with trim_sel high from power-up");
        check(trim == 5'd7, $sformatf("trim %0d with trim_sel high, want trim_ext 7", trim));
        check(!cal_en, "calibration blocks on with trim_sel high");

        // Releasing trim_sel keeps the word and starts no search
        trim_sel = 1'b0;
        trim_ext = 5'd25;
        repeat (400) @(posedge clk);
        #1;
        check(trim == 5'd7, $sformatf("trim %0d after trim_sel fell, want 7", trim));
        check(cal_done && !cal_en, "a search started after trim_sel fell");
    endtask

    task automatic check_external_during_search();
        trim_sel = 1'b0;
        target = 3;
        power_up();
        repeat (500) @(posedge clk);
        trim_sel = 1'b1;
        trim_ext = 5'd29;
        repeat (3) @(posedge clk);
        #1;
        check(cal_done && trim == 5'd29 && !sel_dac, "trim_sel during the search did not hand over to trim_ext");
        check_handback();
        trim_sel = 1'b0;
        repeat (600) @(posedge clk);
        #1;
        check(trim == 5'd29 && cal_done && !cal_en, "word or state changed after trim_sel fell");
    endtask

    // Record the outputs at each clock of an undisturbed power-up
    task automatic record_reference(input int wanted);
        target = wanted;
        power_up();
        for (int clock = 0; clock < TRACE_CLOCKS; clock++) begin
            @(posedge clk);
            #1 reference[clock] = packed_outputs();
        end
        check(reference[TRACE_CLOCKS - 1] === idle_outputs(wanted[4:0]),
              $sformatf("reference search for %0d did not end idle", wanted));
    endtask

    function automatic string describe(input logic [19:0] outputs);
        return $sformatf("trim %0d cal_done %b cal_en %b sel_dac %b dac_up %b dac_down %b det_rst %b det_sel %b cmp_store %b cmp_latch %b",
                         outputs[19:15], outputs[14], outputs[13], outputs[12], outputs[11:8], outputs[7:4],
                         outputs[3], outputs[2], outputs[1], outputs[0]);
    endfunction

    // Compare one clock of a run with the same clock of the reference
    task automatic compare_clock(input int clock, input string when);
        check(packed_outputs() === reference[clock],
              $sformatf("%s, clock %0d: %s, want %s", when, clock, describe(packed_outputs()), describe(reference[clock])));
    endtask

    // Every output at its reset value at once, and on each clock while rst_n is low
    task automatic check_reset_mid_search();
        record_reference(9);
        power_up();

        // Reset in the second bit's output window, off the clock edges
        repeat (SYNC_CLOCKS + LOCK_CLOCKS + BIT_CLOCKS + 80) @(posedge clk);
        #1 check(trim == 5'd8 && det_sel && !cal_done,
                 $sformatf("search not in the second bit's output window before the reset, trim %0d", trim));
        #40 rst_n = 1'b0;
        #1 check_outputs(reset_outputs(), "as rst_n falls");
        repeat (6) begin
            @(posedge clk);
            #1 check_outputs(reset_outputs(), "while rst_n is low");
        end

        // The search restarts from the lock with code 16, exactly as after power-up
        @(negedge clk) rst_n = 1'b1;
        for (int clock = 0; clock < TRACE_CLOCKS; clock++) begin
            @(posedge clk);
            #1 compare_clock(clock, "after a reset in the search");
        end
    endtask

    // Hold the clock at LEVEL for STOPPED clock periods; every output keeps its value
    task automatic pause_clock(input logic level, input int stopped, input string when);
        logic [19:0] held;
        held = packed_outputs();
        clock_hold = level;
        clock_enable = 1'b0;
        repeat (stopped) begin
            #(PERIOD);
            check(clk === level, $sformatf("%s: clock not held at %b", when, level));
            check_outputs(held, $sformatf("%s, clock held at %b", when, level));
        end
        clock_enable = 1'b1;
    endtask

    // A clock that stops in the lock, while the detectors track and while the comparator latches
    task automatic check_clock_stop();
        int lock_stop = 60;
        int track_stop = SYNC_CLOCKS + LOCK_CLOCKS + 2 * BIT_CLOCKS + 100;
        int latch_stop = SYNC_CLOCKS + LOCK_CLOCKS + 3 * BIT_CLOCKS + 130;
        record_reference(22);
        power_up();
        for (int clock = 0; clock < TRACE_CLOCKS; clock++) begin
            @(posedge clk);
            #1 compare_clock(clock, "after a clock stop");
            if (clock == lock_stop) pause_clock(1'b0, 160, "clock stopped in the lock");
            if (clock == track_stop) begin
                check(det_sel && !det_rst && !cmp_latch, "clock stop not inside an output window");
                pause_clock(1'b1, 160, "clock stopped while the detectors track");
            end
            if (clock == latch_stop) begin
                check(cmp_latch, "clock stop not inside a latch pulse");
                pause_clock(1'b0, 160, "clock stopped while the comparator latches");
            end
        end

        // rst_n needs no clock
        clock_hold = 1'b0;
        clock_enable = 1'b0;
        #(2 * PERIOD) rst_n = 1'b0;
        #1 check_outputs(reset_outputs(), "rst_n asserted with the clock stopped");
        #(10 * PERIOD) check_outputs(reset_outputs(), "rst_n held with the clock stopped");
        clock_enable = 1'b1;
    endtask

    // trim_ext moves while trim_sel is high; only trim follows, after its synchroniser
    task automatic check_external_changes();
        int words[6] = '{20, 21, 11, 31, 0, 20};
        logic [4:0] previous;
        target = 3;
        trim_sel = 1'b1;
        trim_ext = 5'd20;
        power_up();

        // From the reset release the done state, with code 16 until the word has passed
        for (int clock = 0; clock < SYNC_CLOCKS + WORD_CLOCKS + 4; clock++) begin
            @(posedge clk);
            #1;
            if (clock < SYNC_CLOCKS) check_outputs(reset_outputs(), $sformatf("clock %0d after release with trim_sel high", clock));
            else check_outputs(idle_outputs((clock == SYNC_CLOCKS) ? 5'd16 : 5'd20),
                               $sformatf("clock %0d after release with trim_sel high", clock));
        end
        check(trim == 5'd20, $sformatf("trim %0d with trim_sel high from power-up, want 20", trim));

        // Each new word a little after a clock edge, then WORD_CLOCKS to reach trim
        previous = 5'd20;
        for (int index = 1; index < 6; index++) begin
            repeat (20) @(posedge clk);
            #37 trim_ext = words[index][4:0];
            for (int clock = 1; clock <= WORD_CLOCKS + 20; clock++) begin
                @(posedge clk);
                #1 check_outputs(idle_outputs((clock < WORD_CLOCKS) ? previous : words[index][4:0]),
                                 $sformatf("trim_ext %0d to %0d, clock %0d", previous, words[index], clock));
            end
            previous = words[index][4:0];
        end
        trim_sel = 1'b0;
    endtask

    initial begin
        // Reset test: every output known once reset is asserted, before any clock edge
        #5 rst_n = 1'b0;
        #1 count_unknown("with reset asserted");

        $display("searching for every target code");
        for (int wanted = 0; wanted < 32; wanted++) run_search(wanted);

        $display("checking phase lengths");
        check_bits();

        $display("checking the tone staircase");
        power_up();
        repeat (20) @(posedge clk);
        check_staircase();

        $display("checking the calibration time");
        check_done_time();

        $display("checking trim_sel from power-up and during a search");
        check_external_first();
        check_external_during_search();

        $display("checking trim_ext changes with trim_sel high");
        check_external_changes();

        $display("checking a reset in the middle of a search");
        check_reset_mid_search();

        $display("checking a clock that stops and restarts");
        check_clock_stop();

        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown);
        $finish;
    end

endmodule
