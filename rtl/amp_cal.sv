// Amplitude calibration search

`timescale 1ps / 1ps

module amp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    logic [1:0] sync;
    logic       searching;
    logic       evaluate;
    logic       finished;
    logic [4:0] trial_bit;
    logic [4:0] search_code;
    logic [4:0] kept;

    // Drop the trial bit when the amplitude is above the reference
    assign kept = cmp ? (search_code & ~trial_bit) : search_code;

    // Force the idle outputs from en itself. Icarus raises no negedge for an
    // en that is low from time zero, so the registers stay unknown until the
    // first clock edge.
    assign code = search_code | {5{~en}};
    assign done = finished & en;

    // Every register resets to its hold value, so a release of en near a
    // clock edge can only upset the first synchroniser flop.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync        <= 2'b00;
            searching   <= 1'b0;
            evaluate    <= 1'b0;
            finished    <= 1'b0;
            trial_bit   <= 5'b00000;
            search_code <= 5'd31;
        end else begin
            sync <= {sync[0], 1'b1};

            // Apply the MSB trial
            if (sync[1] && !searching && !finished) begin
                searching   <= 1'b1;
                trial_bit   <= 5'b10000;
                search_code <= 5'b10000;

            // Let the comparator evaluate
            end else if (searching && !evaluate) begin
                evaluate <= 1'b1;

            // Sample the decision and apply the next trial
            end else if (searching && !trial_bit[0]) begin
                evaluate    <= 1'b0;
                trial_bit   <= trial_bit >> 1;
                search_code <= kept | (trial_bit >> 1);

            // Hold the lowest code that reaches the reference
            end else if (searching) begin
                searching   <= 1'b0;
                evaluate    <= 1'b0;
                finished    <= 1'b1;
                trial_bit   <= 5'b00000;
                search_code <= (kept == 5'd31) ? 5'd31 : kept + 5'd1;
            end
        end
    end

endmodule
