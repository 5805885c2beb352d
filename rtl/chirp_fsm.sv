// Chirp sequencer for the ring's capacitor bank, clocked by the divided ring.
// After reset it holds each bank code from 0 to 63 for N = 2 (cycles + 1)
// clock cycles with the injection driver enabled, then raises done, which
// stops the ring and so its own clock. The ring also stays off while rst_n
// is low. en or rst_n low resets it at once, and
// the release goes through a two-stage synchroniser on clk.

`timescale 1ns / 1ps

module chirp_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] cycles,
    output logic [5:0] code,
    output logic       drive_en,
    output logic       ring_en,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE  = 2'b00,
        CHIRP = 2'b01,
        DONE  = 2'b10
    } state_t;

    // Keep the written encoding through synthesis. A recoded (one-hot) state
    // would let drive_en and done come from separate flops.
    (* fsm_encoding = "none" *)
    state_t     state;
    logic       async_rst_n;
    logic [1:0] sync;
    logic       sync_rst_n;
    logic [3:0] dwell;
    logic [3:0] dwell_last;

    // An always_comb runs once at time zero after the flops are waiting, so
    // the flops see the X to 0 edge even when rst_n is already 0 before the
    // simulation starts (d_cosim sets its inputs that early).
    always_comb async_rst_n = rst_n & en;

    // Reset release synchroniser
    always_ff @(posedge clk or negedge async_rst_n) begin
        if (!async_rst_n) sync <= 2'b00;
        else              sync <= {sync[0], 1'b1};
    end

    assign sync_rst_n = sync[1];

    // Sequence
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            state      <= IDLE;
            code       <= '0;
            dwell      <= '0;
            dwell_last <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= CHIRP;
                    code       <= '0;
                    dwell      <= '0;
                    dwell_last <= {cycles, 1'b1};
                end

                CHIRP: begin
                    if (dwell == dwell_last) begin
                        dwell <= '0;
                        if (code == 6'd63) begin
                            state <= DONE;
                            code  <= '0;
                        end else begin
                            code <= code + 6'd1;
                        end
                    end else begin
                        dwell <= dwell + 4'd1;
                    end
                end

                DONE: state <= DONE;

                default: state <= IDLE;
            endcase
        end
    end

    // Outputs
    assign drive_en = (state == CHIRP);
    assign done     = (state == DONE);
    assign ring_en  = en & rst_n & ~done;

endmodule
