// Amplitude calibration reset test

`timescale 1ps / 1ps

module amp_cal_reset_tb;

    localparam int PERIOD_PS = 5000;
    localparam int SAMPLE_PS = 1000;
    localparam int DECISION_PS = 1900;
    localparam logic [4:0] TRIP_CODE = 5'd11;

    logic clk = 1'b0;

    // The quiet copy has en low from its declaration, so Icarus raises no
    // event on it at time zero. The driven copy gets en from a process.
    logic       en_quiet = 1'b0;
    logic       en_driven;
    logic       cmp_quiet;
    logic       cmp_driven;
    logic [4:0] code_quiet;
    logic [4:0] code_driven;
    logic       done_quiet;
    logic       done_driven;

    int samples = 0;
    int unknown_outputs = 0;

    amp_cal quiet (
        .clk  (clk),
        .en   (en_quiet),
        .cmp  (cmp_quiet),
        .code (code_quiet),
        .done (done_quiet)
    );

    amp_cal driven (
        .clk  (clk),
        .en   (en_driven),
        .cmp  (cmp_driven),
        .code (code_driven),
        .done (done_driven)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    // Trip at a fixed test code and above
    // cmp stays unknown until the first decision, as a latch does at power-up.
    always @(posedge clk) begin
        cmp_quiet <= #(DECISION_PS) (en_quiet === 1'b1) && (code_quiet >= TRIP_CODE);
        cmp_driven <= #(DECISION_PS) (en_driven === 1'b1) && (code_driven >= TRIP_CODE);
    end

    // Count unknown outputs, one bit at a time
    // Each bit is tested alone because Icarus 13 reports a concatenation of
    // known bits as unknown.
    task automatic inspect(input string name, input logic [4:0] code, input logic done, input string when);
        for (int index = 0; index < 5; index++) begin
            samples++;
            if ($isunknown(code[index])) begin
                unknown_outputs++;
                $display("amp_cal_reset_tb: UNKNOWN %s code[%0d] = %b %s at %0t ps", name, index, code[index], when, $time);
            end
        end
        samples++;
        if ($isunknown(done)) begin
            unknown_outputs++;
            $display("amp_cal_reset_tb: UNKNOWN %s done = %b %s at %0t ps", name, done, when, $time);
        end
    endtask

    task automatic inspect_both(input string when);
        inspect("quiet", code_quiet, done_quiet, when);
        inspect("driven", code_driven, done_driven, when);
    endtask

    // Sample after each of a number of edges
    task automatic follow(input int edges, input string when);
        repeat (edges) begin
            @(posedge clk);
            #(SAMPLE_PS) inspect_both(when);
            #(PERIOD_PS / 2) inspect_both(when);
        end
    endtask

    initial begin
        en_driven = 1'b0;

        // Power-up with en low
        $display("amp_cal_reset_tb: en low from time zero");
        #1 inspect_both("at time zero");
        #(SAMPLE_PS) inspect_both("before the first edge");
        follow(4, "while en is low");

        // Enable both copies and search
        $display("amp_cal_reset_tb: search after power-up");
        @(posedge clk);
        #200;
        en_quiet = 1'b1;
        en_driven = 1'b1;
        #1 inspect_both("just after en rises");
        follow(16, "during and after the search");

        // Lower en after the search
        $display("amp_cal_reset_tb: en falls after the search");
        en_quiet = 1'b0;
        en_driven = 1'b0;
        #1 inspect_both("just after en falls");
        follow(3, "while en is low");

        // Lower en in mid-search
        $display("amp_cal_reset_tb: en falls in mid-search");
        @(posedge clk);
        #200;
        en_quiet = 1'b1;
        en_driven = 1'b1;
        follow(6, "during the search");
        en_quiet = 1'b0;
        en_driven = 1'b0;
        #1 inspect_both("just after en falls");
        follow(3, "while en is low");

        // Report
        $display("amp_cal_reset_tb: %0d samples, %0d unknown outputs", samples, unknown_outputs);
        $finish;
    end

endmodule
