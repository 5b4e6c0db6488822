// Amplitude calibration testbench

`timescale 1ps / 1ps

module amp_cal_tb;

    localparam int PERIOD_PS = 5000;
    localparam int SAMPLE_PS = 1000;
    localparam int SEARCH_EDGES = 13;
    localparam int HOLD_EDGES = 4;
    localparam int IDLE_EDGES = 3;
    localparam int MAX_EDGES = SEARCH_EDGES + HOLD_EDGES;
    localparam int FULL_SCALE = 31;
    localparam int PRINTED_FAILURES = 40;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;

    // Amplitude model and comparator, in volts
    // The default test shape first reaches 0.4 V at code 11 and gives 0.96 V at
    // code 31. It is not fitted to the circuit. A decision comes 1.9 ns after the edge.
    real gain_v = 0.04144;
    real compression = 91.6;
    real reference_v = 0.4;
    real offset_v = 0.0;
    int  decision_ps = 1900;

    // Cases
    int decisions_ps [2] = '{300, 1900};
    real offsets_v [2] = '{0.005, 0.02};
    int fall_phases_ps [5] = '{200, 2500, 4999, 0, 1};
    int rise_phases_ps [4] = '{-1, 0, 1, 4999};

    int checks = 0;
    int failures = 0;
    int searches = 0;

    bit         holding = 1'b0;
    logic [4:0] held;
    time        done_rise = 0;

    amp_cal dut (
        .clk  (clk),
        .en   (en),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    // Amplitude against code, zero at code 0 because the tail is off there
    function automatic real amplitude(input int level);
        return gain_v * level / (1.0 + level / compression);
    endfunction

    function automatic bit reaches(input int level);
        return amplitude(level) + offset_v >= reference_v;
    endfunction

    // Lowest code from 1 up that reaches the reference, or full scale
    // The search holds the kept code plus one, so it never holds code 0.
    function automatic int expected_code();
        for (int level = 1; level <= FULL_SCALE; level++)
            if (reaches(level)) return level;
        return FULL_SCALE;
    endfunction

    // Decide on the code applied before the clock edge
    // The bit drivers gate every code bit with en, so the DAC is off while en is low.
    // The StrongARM's output latch holds the last decision until the new one arrives.
    always @(posedge clk)
        cmp <= #(decision_ps) reaches((en === 1'b1) ? int'(code) : 0);

    // Record the rise of done
    always @(posedge done) done_rise = $time;

    // Watch the held code
    always @(code)
        if (holding && en === 1'b1)
            check(1'b0, "steady", $sformatf("code moved from %0d to %0d while done is high", held, code));

    task automatic check(input bit ok, input string label, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("amp_cal_tb: FAIL %s: %s at %0t ps", label, what, $time);
        end
    endtask

    // Check the idle outputs
    task automatic check_idle(input string label, input string when);
        check(code === 5'd31, label, $sformatf("code %b %s, not 31", code, when));
        check(done === 1'b0, label, $sformatf("done %b %s", done, when));
    endtask

    // Lower en at a phase from the next clock edge, then idle
    task automatic drop_enable(input string label, input int phase_ps);
        @(posedge clk);
        if (phase_ps > 0) #(phase_ps);
        else if (phase_ps < 0) #(PERIOD_PS + phase_ps);
        holding = 1'b0;
        en = 1'b0;
        #1 check_idle(label, "just after en falls");

        for (int edge_count = 1; edge_count <= IDLE_EDGES; edge_count++) begin
            @(posedge clk);
            #(SAMPLE_PS) check_idle(label, "while en is low");
        end
    endtask

    // Raise en at a phase from the next clock edge and follow the search
    // A rise exactly on the edge may or may not reach the synchroniser in that
    // cycle, so done is then allowed one edge earlier.
    task automatic search(input string label, input int phase_ps, input int edges);
        int expected;
        int done_edge;
        int earliest;
        int reference_edge;
        logic [4:0] code_seen [1:MAX_EDGES];
        logic done_seen [1:MAX_EDGES];
        time edge_time [1:MAX_EDGES];

        expected = expected_code();
        earliest = (phase_ps == 0) ? SEARCH_EDGES - 1 : SEARCH_EDGES;
        searches++;
        check_idle(label, "before en rises");

        // Raise en
        @(posedge clk);
        if (phase_ps > 0) #(phase_ps);
        else if (phase_ps < 0) #(PERIOD_PS + phase_ps);
        en = 1'b1;

        // Sample the outputs after each edge
        done_edge = 0;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge clk);
            edge_time[edge_count] = $time;
            #(SAMPLE_PS);
            code_seen[edge_count] = code;
            done_seen[edge_count] = done;
            if (done_edge == 0 && done === 1'b1) begin
                done_edge = edge_count;
                held = code;
                holding = 1'b1;
            end
        end

        // Check the edge on which done rose
        if (done_edge != 0) begin
            check(done_edge >= earliest && done_edge <= SEARCH_EDGES, label,
                  $sformatf("done rose on edge %0d after en, not %0d", done_edge, SEARCH_EDGES));
            check(done_rise == edge_time[done_edge], label,
                  $sformatf("done rose at %0t ps, off the clock edge at %0t ps", done_rise, edge_time[done_edge]));
        end else if (edges >= SEARCH_EDGES) begin
            check(1'b0, label, $sformatf("done never rose in %0d edges", edges));
        end
        reference_edge = (done_edge != 0) ? done_edge : SEARCH_EDGES;

        // Check every sampled edge against the done edge
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            if (edge_count < reference_edge - 10)
                check(code_seen[edge_count] === 5'd31, label,
                      $sformatf("code %b on synchroniser edge %0d, not 31", code_seen[edge_count], edge_count));
            else if (edge_count == reference_edge - 10)
                check(code_seen[edge_count] === 5'd16, label,
                      $sformatf("code %b on edge %0d, not the MSB trial", code_seen[edge_count], edge_count));

            if (edge_count < reference_edge) begin
                check(done_seen[edge_count] === 1'b0, label,
                      $sformatf("done %b on edge %0d", done_seen[edge_count], edge_count));
            end else begin
                check(done_seen[edge_count] === 1'b1, label,
                      $sformatf("done %b on edge %0d", done_seen[edge_count], edge_count));
                check(code_seen[edge_count] === 5'(expected), label,
                      $sformatf("held code %0d on edge %0d, expected %0d (reference %.4f V, offset %.4f V)",
                                code_seen[edge_count], edge_count, expected, reference_v, offset_v));
            end
        end
    endtask

    // One whole search and a return to idle
    task automatic full_search(input string label);
        search(label, 200, MAX_EDGES);
        drop_enable(label, 200);
    endtask

    // Set the amplitude shape
    task automatic shape(input real gain, input real knee);
        gain_v = gain;
        compression = knee;
    endtask

    initial begin
        // Idle from time zero
        #1 check_idle("start", "at time zero");
        repeat (IDLE_EDGES) begin
            @(posedge clk);
            #(SAMPLE_PS) check_idle("start", "while en is low");
        end

        // Default shape at a 0.4 V reference
        shape(0.04144, 91.6);
        reference_v = 0.4;
        offset_v = 0.0;
        full_search("trim at 0.4 V");
        check(expected_code() == 11, "trim at 0.4 V", "model does not hold code 11 at 0.4 V");

        // Thresholds between every pair of codes and above full scale
        foreach (decisions_ps[index]) begin
            for (int curve = 0; curve < 2; curve++) begin
                if (curve == 0) shape(0.04144, 91.6);
                else shape(0.03, 1.0e9);
                decision_ps = decisions_ps[index];
                offset_v = 0.0;
                $display("amp_cal_tb: thresholds, shape %0d, decision %0d ps", curve, decision_ps);
                for (int level = 1; level <= FULL_SCALE + 1; level++) begin
                    reference_v = (level > FULL_SCALE) ? amplitude(FULL_SCALE) + 0.05
                                                        : 0.5 * (amplitude(level - 1) + amplitude(level));
                    full_search($sformatf("threshold below code %0d, shape %0d, decision %0d ps", level, curve, decision_ps));
                end
            end
        end

        // Offsets of either sign around every code
        shape(0.04144, 91.6);
        decision_ps = 1900;
        foreach (offsets_v[index]) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                offset_v = sign * offsets_v[index];
                $display("amp_cal_tb: offset %.3f V", offset_v);
                for (int level = 1; level <= FULL_SCALE; level++) begin
                    reference_v = amplitude(level) + 0.5 * offsets_v[index];
                    full_search($sformatf("reference just above code %0d, offset %.3f V", level, offset_v));
                end
            end
        end

        // Fine threshold sweep with offsets
        for (int step = 0; step <= 50; step++) begin
            for (int sign = -1; sign <= 1; sign++) begin
                reference_v = 0.02 * step;
                offset_v = 0.013 * sign;
                full_search($sformatf("reference %.3f V, offset %.3f V", reference_v, offset_v));
            end
        end
        $display("amp_cal_tb: fine sweep done");

        // Ends of the code range
        offset_v = 0.0;
        reference_v = 0.0;
        full_search("every code reaches, code 0 too");
        reference_v = 0.5 * (amplitude(FULL_SCALE - 1) + amplitude(FULL_SCALE));
        full_search("only code 31 reaches");
        reference_v = amplitude(FULL_SCALE) + 0.001;
        full_search("no code reaches");
        reference_v = 0.4;
        offset_v = 0.5;
        full_search("offset larger than the reference");
        offset_v = -1.0;
        full_search("offset below every amplitude");
        check(expected_code() == FULL_SCALE, "ends", "model of no code reaching does not expect 31");

        // Enable falling in mid-search, then a restart with another threshold
        offset_v = 0.0;
        foreach (fall_phases_ps[index]) begin
            $display("amp_cal_tb: en falls %0d ps after an edge of the search", fall_phases_ps[index]);
            for (int edges = 0; edges <= SEARCH_EDGES + 1; edges++) begin
                string label;
                label = $sformatf("en falls %0d ps after edge %0d", fall_phases_ps[index], edges + 1);
                reference_v = 0.4;
                search(label, 200, edges);
                drop_enable(label, fall_phases_ps[index]);
                reference_v = 0.75;
                full_search({label, ", restart"});
            end
        end

        // Enable rising near a clock edge
        foreach (rise_phases_ps[index]) begin
            $display("amp_cal_tb: en rises %0d ps from an edge", rise_phases_ps[index]);
            for (int level = 1; level <= FULL_SCALE; level += 5) begin
                string label;
                label = $sformatf("en rises %0d ps from an edge, code %0d", rise_phases_ps[index], level);
                reference_v = 0.5 * (amplitude(level - 1) + amplitude(level));
                search(label, rise_phases_ps[index], MAX_EDGES);
                drop_enable(label, rise_phases_ps[index]);
            end
        end

        // Report
        $display("amp_cal_tb: %0d searches", searches);
        $display("amp_cal_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // Stop a bench that loses its way
    initial begin
        #(64'd2_000_000_000);
        $fatal(1, "amp_cal_tb: no summary after 2 ms of simulated time");
    end

endmodule
