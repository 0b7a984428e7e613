// MPPT code search for the TILLER charge pump.
// The latched comparator decision is taken once a pump cycle, at the CLK falling edge inside the
// first clock of a pair, and four decisions make one vote: three or four "above" step the
// flying-capacitor code up, none or one step it down, two hold it. The code moves only at the
// rising edge that starts a pair, just before the transfer, and it saturates at 1 and 127.
// Power-down holds the code; on release the pump restarts after 4 clocks and decisions count
// from 16 clocks on.

`timescale 1ns / 1ps

module mppt_ctrl #(
    parameter int unsigned RESET_CODE = 48,
    parameter int unsigned PUMP_DELAY = 4,
    parameter int unsigned VALID_DELAY = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       load,
    input  logic [6:0] code_in,
    input  logic       above,
    input  logic       pair,
    output logic [6:0] code,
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

    // Pair phase and decision, taken at the falling edge so that neither races the rising edge
    // that toggles the pair state in the clock generator.
    logic pair_seen, decision_new;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pair_seen <= 1'b0;
            decision <= 1'b0;
            decision_new <= 1'b0;
            taken <= 1'b0;
        end else begin
            pair_seen <= pair;
            decision_new <= 1'b0;
            if (pair && valid) begin
                decision <= above;
                decision_new <= 1'b1;
                taken <= !taken;
            end
        end
    end

    // vote of four decisions
    logic [2:0] votes, above_votes;
    logic       pending_up, pending_down;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            votes <= '0;
            above_votes <= '0;
            pending_up <= 1'b0;
            pending_down <= 1'b0;
            code <= 7'(RESET_CODE);
        end else if (load) begin
            votes <= '0;
            above_votes <= '0;
            pending_up <= 1'b0;
            pending_down <= 1'b0;
            code <= (code_in == 7'd0) ? CODE_MIN : code_in;
        end else if (!valid) begin
            votes <= '0;
            above_votes <= '0;
            pending_up <= 1'b0;
            pending_down <= 1'b0;
        end else begin
            // one rising edge falls between two falling edges, so each decision counts once
            if (decision_new) begin
                if (votes == 3'd3) begin
                    votes <= '0;
                    above_votes <= '0;
                    pending_up <= (above_votes + 3'(decision)) >= 3'd3;
                    pending_down <= (above_votes + 3'(decision)) <= 3'd1;
                end else begin
                    votes <= votes + 3'd1;
                    above_votes <= above_votes + 3'(decision);
                end
            end

            // apply at the rising edge that starts a pair
            if (!pair_seen && (pending_up || pending_down)) begin
                pending_up <= 1'b0;
                pending_down <= 1'b0;
                if (pending_up && code != CODE_MAX) begin
                    code <= code + 7'd1;
                end else if (pending_down && code != CODE_MIN) begin
                    code <= code - 7'd1;
                end
            end
        end
    end

endmodule
