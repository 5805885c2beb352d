// Self-checking testbench for chirp_fsm against a cycle model

`timescale 1ns / 1ps

module tb_chirp_fsm;

    localparam real PERIOD = 20.0;
    localparam int  TIMEOUT_CYCLES = 64 * 16 + 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [2:0] cycles = 3'd0;
    logic [5:0] code;
    logic       drive_en;
    logic       ring_en;
    logic       done;

    int failures = 0;

    chirp_fsm dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cycles(cycles),
        .code(code), .drive_en(drive_en), .ring_en(ring_en), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // The model counts clock edges since the chirp started and divides,
    // rather than keeping a dwell counter like the design does.
    typedef enum {REF_RESET, REF_IDLE, REF_CHIRP, REF_DONE} ref_phase_t;

    ref_phase_t ref_phase = REF_RESET;
    int         ref_release = 0;
    int         ref_edges = 0;
    int         ref_n = 2;

    always @(rst_n or en) begin
        if (!(rst_n && en)) begin
            ref_phase   = REF_RESET;
            ref_release = 0;
        end
    end

    always @(posedge clk) begin
        if (rst_n && en) begin
            case (ref_phase)
                REF_RESET: begin
                    ref_release++;
                    if (ref_release == 2) ref_phase = REF_IDLE;
                end

                REF_IDLE: begin
                    ref_phase = REF_CHIRP;
                    ref_edges = 0;
                    ref_n     = 2 * (cycles + 1);
                end

                REF_CHIRP: begin
                    ref_edges++;
                    if (ref_edges == 64 * ref_n) ref_phase = REF_DONE;
                end

                default: ;
            endcase
        end
    end

    function automatic logic [5:0] ref_code();
        return (ref_phase == REF_CHIRP) ? 6'(ref_edges / ref_n) : 6'd0;
    endfunction

    // Output comparison
    task automatic compare(input string where);
        logic [5:0] want_code;
        logic       want_drive, want_done, want_ring;

        want_code  = ref_code();
        want_drive = (ref_phase == REF_CHIRP);
        want_done  = (ref_phase == REF_DONE);
        want_ring  = en && rst_n && !want_done;

        if (code !== want_code || drive_en !== want_drive ||
            done !== want_done || ring_en !== want_ring) begin
            failures++;
            if (failures <= 20)
                $display("%0t %s: code %b/%0d drive_en %b/%b done %b/%b ring_en %b/%b (got/want)",
                         $time, where, code, want_code, drive_en, want_drive,
                         done, want_done, ring_en, want_ring);
        end

        if (drive_en === 1'b1 && done === 1'b1) begin
            failures++;
            $display("%0t %s: drive_en and done both high", $time, where);
        end
    endtask

    // Outputs are sampled late in the high phase, away from every stimulus
    // change (negedge, or a quarter period after posedge).
    event sample;

    always @(posedge clk) begin
        #(PERIOD * 0.4);
        -> sample;
        compare("cycle");
    end

    // Dwell per code, counted from the outputs alone
    int dwell_seen [64];

    task automatic clear_dwell();
        foreach (dwell_seen[i]) dwell_seen[i] = 0;
    endtask

    always @(sample) begin
        if (drive_en === 1'b1 && !$isunknown(code)) dwell_seen[code]++;
    end

    task automatic check_dwell(input int n);
        foreach (dwell_seen[i]) begin
            if (dwell_seen[i] != n) begin
                failures++;
                $display("%0t code %0d held %0d cycles, want %0d", $time, i, dwell_seen[i], n);
            end
        end
    endtask

    // Stimulus helpers
    task automatic wait_done(input string where);
        int count;

        count = 0;
        while (done !== 1'b1 && count < TIMEOUT_CYCLES) begin
            @(negedge clk);
            count++;
        end
        if (done !== 1'b1) begin
            failures++;
            $display("%0t %s: done never rose", $time, where);
        end
    endtask

    task automatic check_off(input string where);
        if (code !== 6'd0 || drive_en !== 1'b0 || done !== 1'b0 || ring_en !== 1'b0) begin
            failures++;
            $display("%0t %s: outputs not off (code %b drive_en %b done %b ring_en %b)",
                     $time, where, code, drive_en, done, ring_en);
        end
    endtask

    task automatic start_chirp(input logic [2:0] setting);
        @(negedge clk);
        cycles = setting;
        en     = 1'b1;
        rst_n  = 1'b1;
        clear_dwell();
    endtask

    // Drop en a few ns after a rising edge, away from both clock edges
    task automatic drop_en(input int after_edges, input string where);
        repeat (after_edges) @(posedge clk);
        #(PERIOD / 4);
        en = 1'b0;
        #0.1;
        check_off(where);
        compare(where);
        repeat (5) @(negedge clk);
        check_off(where);
    endtask

    // Sequences
    initial begin
        repeat (3) @(negedge clk);

        // Full chirp at every setting
        for (int setting = 0; setting < 8; setting++) begin
            start_chirp(3'(setting));
            wait_done($sformatf("cycles %0d", setting));
            check_dwell(2 * (setting + 1));
            repeat (4) @(negedge clk);
            en = 1'b0;
            #1 check_off("en low after done");
        end

        // en dropped in the middle of a chirp, then a clean chirp
        start_chirp(3'd2);
        drop_en(200, "en low in chirp");
        start_chirp(3'd2);
        wait_done("chirp after en drop");
        check_dwell(6);
        en = 1'b0;

        // en dropped within the reset synchroniser
        start_chirp(3'd0);
        drop_en(1, "en low in synchroniser");

        // rst_n dropped in the middle of a chirp
        start_chirp(3'd1);
        repeat (37) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #0.1;
        if (code !== 6'd0 || drive_en !== 1'b0 || done !== 1'b0 || ring_en !== 1'b0) begin
            failures++;
            $display("%0t rst_n low in chirp: outputs not reset", $time);
        end
        repeat (3) @(negedge clk);
        en = 1'b0;

        // cycles changed during a chirp
        start_chirp(3'd1);
        repeat (10) @(negedge clk);
        cycles = 3'd7;
        repeat (50) @(negedge clk);
        cycles = 3'd0;
        wait_done("cycles changed in chirp");
        check_dwell(4);
        en = 1'b0;

        // en dropped in DONE with the clock running
        start_chirp(3'd0);
        wait_done("chirp before en drop in done");
        drop_en(3, "en low in done");

        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * 40000);
        failures++;
        $display("watchdog expired");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
