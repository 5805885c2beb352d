// Reset test for chirp_fsm from unknown flop states

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 20.0;

    int unknown_outputs = 0;
    int ring_en_in_reset = 0;

    // Power-up cases
    // dut_early takes en and rst_n from declaration values, which exist
    // before any process starts and so give no edge (as in d_cosim), and its
    // clock stays still until rst_n is released. dut_late gets them from an
    // initial block at time zero, with a running clock.
    logic       clk_running = 1'b0;
    logic       clk_held;
    logic       clock_on = 1'b0;

    logic       en_early = 1'b1;
    logic       rst_n_early = 1'b0;
    logic       en_late;
    logic       rst_n_late;
    logic [2:0] cycles = 3'd0;

    logic [5:0] code_early, code_late;
    logic       drive_en_early, drive_en_late;
    logic       ring_en_early, ring_en_late;
    logic       done_early, done_late;

    always #(PERIOD / 2) clk_running = ~clk_running;
    assign clk_held = clock_on & clk_running;

    chirp_fsm dut_early (
        .clk(clk_held), .rst_n(rst_n_early), .en(en_early), .cycles(cycles),
        .code(code_early), .drive_en(drive_en_early), .ring_en(ring_en_early), .done(done_early)
    );

    chirp_fsm dut_late (
        .clk(clk_running), .rst_n(rst_n_late), .en(en_late), .cycles(cycles),
        .code(code_late), .drive_en(drive_en_late), .ring_en(ring_en_late), .done(done_late)
    );

    task automatic count_unknown(input string where);
        logic [17:0] outputs;
        int          count;

        outputs = {code_early, drive_en_early, ring_en_early, done_early,
                   code_late, drive_en_late, ring_en_late, done_late};
        count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) count++;
        if (count > 0)
            $display("%0t %s: %0d unknown outputs", $time, where, count);
        unknown_outputs += count;
    endtask

    // en is high from power-up, so only rst_n keeps the ring off here
    task automatic check_ring_off(input string where);
        if (ring_en_early !== 1'b0 || ring_en_late !== 1'b0) begin
            ring_en_in_reset++;
            $display("%0t %s: ring_en %b %b with rst_n low", $time, where, ring_en_early, ring_en_late);
        end
    endtask

    initial begin
        en_late    = 1'b1;
        rst_n_late = 1'b0;

        // In reset
        #(PERIOD * 0.3);
        count_unknown("in reset, no clock yet");
        check_ring_off("in reset, no clock yet");
        #(PERIOD * 3);
        count_unknown("in reset");
        check_ring_off("in reset");

        // Released
        rst_n_early = 1'b1;
        rst_n_late  = 1'b1;
        #(PERIOD * 0.3);
        clock_on = 1'b1;
        count_unknown("at release");
        repeat (64 * 2 + 20) begin
            @(negedge clk_running);
            count_unknown("after release");
        end

        // Both must have finished their chirp
        if (done_early !== 1'b1 || done_late !== 1'b1) begin
            unknown_outputs++;
            $display("done not high after the chirp (%b %b)", done_early, done_late);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("ring_en_in_reset = %0d", ring_en_in_reset);
        $finish;
    end

endmodule
