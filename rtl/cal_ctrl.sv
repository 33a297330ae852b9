// Calibration controller
`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_sel,
    input  logic [4:0] trim_ext,
    input  logic       cmp_out,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cal_en,
    output logic       sel_dac,
    output logic [3:0] dac_up,
    output logic [3:0] dac_down,
    output logic       det_rst,
    output logic       det_sel,
    output logic       cmp_store,
    output logic       cmp_latch
);

    localparam int LOCK_CLOCKS = 128;
    localparam int BIT_CLOCKS = 132;

    // Hand-overs of the slave's inputs between the DAC and the signal pins
    // An unpowered DAC sits near vss, so the mux takes it only after its common mode has
    // settled, and returns the slave to the signal before the DAC powers down.
    localparam int HANDOVER_CLOCKS = 16;
    localparam int HANDBACK_CLOCKS = 16;

    // Phase boundaries inside one bit, in clocks from the trial code
    // Only the output window needs the new trial code settled, so the master settles through the
    // tap's reset and offset storage too: 66 clocks, about nine of its time constants.
    localparam int TAP_RESET = 10;
    localparam int STORE = 12;
    localparam int OUT_RESET = 64;
    localparam int TRACK = 66;
    localparam int LATCH = 130;

    typedef enum logic [1:0] {LOCK, SEARCH, DONE} state_t;

    state_t     state;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic [4:0] code;
    logic [3:0] step;
    logic [1:0] reset_sync;
    logic [1:0] select_sync;
    logic [4:0] external_word [2];
    logic       running;
    logic       dac_ready;
    logic [4:0] handback;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    wire reset_n = reset_sync[1];

    // Synchronise the external trim select, with the word delayed alike
    // These flops are cleared by rst_n itself, so they fill during the reset synchroniser's two
    // clocks and the sequencer never starts a search for trim_sel high from power-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            select_sync      <= 2'b00;
            external_word[0] <= '0;
            external_word[1] <= '0;
        end else begin
            select_sync      <= {select_sync[0], trim_sel};
            external_word[0] <= trim_ext;
            external_word[1] <= external_word[0];
        end
    end

    wire external = select_sync[1];

    // Sequencer and binary search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= LOCK;
            count     <= '0;
            bit_index <= 3'd4;
            code      <= 5'd16;
        end else if (external) begin
            // Hold the done state with the external word; a later release starts no search
            state <= DONE;
            count <= '0;
            code  <= external_word[1];
        end else begin
            case (state)
                LOCK: begin
                    if (count == LOCK_CLOCKS - 1) begin
                        state     <= SEARCH;
                        count     <= '0;
                        bit_index <= 3'd4;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (count == BIT_CLOCKS - 1) begin
                        count <= '0;

                        // A larger output than the tap means f-3dB is above target, so clear the bit
                        if (cmp_out) code[bit_index] <= 1'b0;

                        if (bit_index == 3'd0) begin
                            state <= DONE;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            if (cmp_out) code <= (code & ~(5'd1 << bit_index)) | (5'd1 << (bit_index - 1'b1));
                            else         code <= code | (5'd1 << (bit_index - 1'b1));
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: count <= '0;
            endcase
        end
    end

    assign running = (state != DONE) && !external;
    assign dac_ready = !(state == LOCK && count < HANDOVER_CLOCKS);

    // Keep the calibration blocks powered for a while after the search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)     handback <= '0;
        else if (running && dac_ready) handback <= 5'(HANDBACK_CLOCKS);
        else if (handback != 0) handback <= handback - 1'b1;
    end

    // Tone sequencer, 16 steps a period
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)     step <= '0;
        else if (running) step <= step + 1'b1;
        else              step <= '0;
    end

    // Registered controls for the analog blocks
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim      <= 5'd16;
            cal_done  <= 1'b0;
            cal_en    <= 1'b0;
            sel_dac   <= 1'b0;
            dac_up    <= '0;
            dac_down  <= '0;
            det_rst   <= 1'b1;
            det_sel   <= 1'b0;
            cmp_store <= 1'b1;
            cmp_latch <= 1'b0;
        end else begin
            trim      <= code;
            cal_done  <= !running;
            cal_en    <= running || handback != 0;
            sel_dac   <= running && dac_ready;
            // Cells on steer up in the first half period and down in the second
            dac_up    <= (running && !step[3]) ? level(step) : 4'b0000;
            dac_down  <= (running && step[3]) ? level(step) : 4'b0000;
            det_rst   <= !running || (state == LOCK)
                         || (state == SEARCH && ((count >= TAP_RESET && count < STORE)
                                                 || (count >= OUT_RESET && count < TRACK)));
            det_sel   <= running && state == SEARCH && count >= OUT_RESET;
            // Hold storage outside the search too, so the stored nodes always have a DC path
            cmp_store <= !running || (state == LOCK)
                         || (state == SEARCH && count >= STORE && count < OUT_RESET);
            cmp_latch <= running && state == SEARCH && count >= LATCH;
        end
    end

    // Cells on for each step of the quarter-sine staircase
    function automatic logic [3:0] level(input logic [3:0] n);
        logic [2:0] magnitude;
        case (n[2:0])
            3'd1: magnitude = 3'd1;
            3'd2: magnitude = 3'd2;
            3'd3: magnitude = 3'd3;
            3'd4: magnitude = 3'd4;
            3'd5: magnitude = 3'd3;
            3'd6: magnitude = 3'd2;
            3'd7: magnitude = 3'd1;
            default: magnitude = 3'd0;
        endcase
        return 4'((5'b1 << magnitude) - 1'b1);
    endfunction

endmodule
