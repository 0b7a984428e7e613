// MPPT code search for the TILLER charge pump.
// One pump cycle is two clocks, marked by the phase output that the clock generator decodes.
// The latched comparator decision is taken once a pump cycle, at the CLK falling edge in the
// middle of phase 1, and four decisions make one vote: three or four "above" step the
// flying-capacitor code up, none or one step it down, two hold it. The code moves at the next
// rising edge, which starts a pair just before the transfer, and it saturates at 1 and 127.
// Power-down holds the code; on release the pump restarts after 4 clocks and decisions count
// from 20 clocks on, once D_I has converged over the pump's first cycles.

`timescale 1ns / 1ns

module mppt_ctrl #(
    parameter int unsigned RESET_CODE = 48,
    parameter int unsigned PUMP_DELAY = 4,
    parameter int unsigned VALID_DELAY = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       load,
    input  logic [6:0] code_in,
    input  logic       above,
    output logic [6:0] code,
    output logic       phase,
    output logic       pump_en,
    output logic       valid,
    output logic       decision,
    output logic       taken
);

    localparam logic [6:0] CODE_MIN = 7'd1;
    localparam logic [6:0] CODE_MAX = 7'd127;

    // power-down synchroniser
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // wake sequence
    logic [4:0] wake_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_count <= '0;
        end else if (pd_sync) begin
            wake_count <= '0;
        end else if (wake_count != 5'(VALID_DELAY)) begin
            wake_count <= wake_count + 5'd1;
        end
    end

    assign pump_en = !pd_sync && wake_count >= 5'(PUMP_DELAY);
    assign valid = !pd_sync && wake_count == 5'(VALID_DELAY);

    // Pair phase, toggled at every CLK fall: high from 1 us to 3 us of the pair, so that the
    // clock generator gates CLK rises with a steady level. The decision is read at the fall
    // that ends a high phase, in the middle of pump phase 1 and 1 us after the strobe.
    logic decision_new;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            decision <= 1'b0;
            decision_new <= 1'b0;
            taken <= 1'b0;
        end else begin
            phase <= !phase;
            decision_new <= 1'b0;
            if (phase && valid) begin
                decision <= above;
                decision_new <= 1'b1;
                taken <= !taken;
            end
        end
    end

    // vote of four decisions, applied at the rising edge that starts the next pair
    logic [2:0] votes, above_votes, total;

    assign total = above_votes + 3'(decision);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            votes <= '0;
            above_votes <= '0;
            code <= 7'(RESET_CODE);
        end else if (load) begin
            votes <= '0;
            above_votes <= '0;
            code <= (code_in == 7'd0) ? CODE_MIN : code_in;
        end else if (!valid) begin
            votes <= '0;
            above_votes <= '0;
        end else begin
            // one rising edge falls between two falling edges, so each decision counts once
            if (decision_new) begin
                if (votes == 3'd3) begin
                    votes <= '0;
                    above_votes <= '0;
                    if (total >= 3'd3 && code != CODE_MAX) begin
                        code <= code + 7'd1;
                    end else if (total <= 3'd1 && code != CODE_MIN) begin
                        code <= code - 7'd1;
                    end
                end else begin
                    votes <= votes + 3'd1;
                    above_votes <= total;
                end
            end
        end
    end

endmodule
