// =============================================================================
// conv_ctrl.sv    decision alignment, code assembly and valid flag
// =============================================================================

`timescale 1ns/1ps

module conv_ctrl #(
    parameter int SETTLE = 4
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       d1_up,
    input  logic       d1_down,
    input  logic       d2_up,
    input  logic       d2_down,
    input  logic       d3_up,
    input  logic       d3_down,
    input  logic       d4_up,
    input  logic       d4_down,
    input  logic       f_low,
    input  logic       f_mid,
    input  logic       f_high,
    output logic [5:0] dout,
    output logic       valid
);

    // Stage decisions as signed steps. Up and down together count as zero,
    // exactly as the DAC switches treat them.
    function automatic logic signed [2:0] step(input logic up, input logic down);
        return (up && !down) ? 3'sd1 : (down && !up) ? -3'sd1 : 3'sd0;
    endfunction

    // Odd decisions are latched 0.6 ns after the falling edge and are taken
    // on the next rising edge; even ones are latched 0.6 ns after the rising
    // edge and are taken on the next falling edge.
    logic signed [2:0] stage1_rise;
    logic signed [2:0] stage1_fall, stage2_fall;
    logic signed [2:0] stage1_pair, stage2_pair, stage3_pair;
    logic signed [2:0] stage1_last, stage2_last, stage3_last, stage4_last;

    // Enable history, sampled mid-cycle: a shift register whose bits fill
    // with ones, one a cycle, after ENR rises. Only ENR low clears it.
    localparam int HISTORY = SETTLE + 3;
    logic [HISTORY-1:0] enabled;

    logic signed [7:0] sum;
    logic [1:0]        flash;

    // ENR low clears every register at once, so that the outputs fall with
    // the clock stopped at either level. Only the release waits for a clock.
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            stage1_rise <= '0;
            stage1_pair <= '0;
            stage2_pair <= '0;
            stage3_pair <= '0;
        end else if (!enabled[0]) begin
            stage1_rise <= '0;
            stage1_pair <= '0;
            stage2_pair <= '0;
            stage3_pair <= '0;
        end else begin
            stage1_rise <= step(d1_up, d1_down);
            stage1_pair <= stage1_fall;
            stage2_pair <= stage2_fall;
            stage3_pair <= step(d3_up, d3_down);
        end
    end

    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            stage1_fall  <= '0;
            stage2_fall  <= '0;
            stage1_last  <= '0;
            stage2_last  <= '0;
            stage3_last  <= '0;
            stage4_last  <= '0;
            enabled      <= '0;
        end else begin
            stage1_fall  <= stage1_rise;
            stage2_fall  <= step(d2_up, d2_down);
            stage1_last  <= stage1_pair;
            stage2_last  <= stage2_pair;
            stage3_last  <= stage3_pair;
            stage4_last  <= step(d4_up, d4_down);
            enabled      <= {enabled[HISTORY-2:0], 1'b1};
        end
    end

    // Code assembly
    assign flash = 2'(f_low) + 2'(f_mid) + 2'(f_high);
    assign sum   = 8'sd30 + 8'(16 * stage1_last) + 8'(8 * stage2_last)
                 + 8'(4 * stage3_last) + 8'(2 * stage4_last) + 8'($signed({1'b0, flash}));

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            dout  <= '0;
            valid <= 1'b0;
        end else if (!enabled[0]) begin
            dout  <= '0;
            valid <= 1'b0;
        end else begin
            dout  <= (sum < 0) ? 6'd0 : (sum > 63) ? 6'd63 : 6'(sum);
            valid <= &enabled;
        end
    end

endmodule
