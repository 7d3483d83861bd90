// Window counter bench around the oscillator model
`timescale 1ns/1ps

module logic_tb;

    localparam real REF_PERIOD = 10.0;
    localparam real WINDOW_NS = 160.0;
    localparam int  DONE_CYCLES = 22;
    localparam int  OUTPUT_BITS = 20;

    logic       en = 1'b0;
    logic       test_en = 1'b0;
    logic       ref_clk = 1'b0;
    logic       start;
    logic       rst_n;
    real        envelope_v;
    real        f_osc_hz;
    logic       div8;
    logic       osc_ok;
    logic [7:0] count;
    logic       done;
    logic [7:0] alone_count;
    logic       alone_done;

    string scenario;
    int    checks = 0;
    int    failures = 0;
    bit    reset_applied = 1'b0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int    div8_edges = 0;
    int    ok_edges = 0;

    ascfbosc_rnm dut (.*);

    // The counter on its own, on the same pins
    freq_counter alone (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .start  (start),
        .div8   (div8),
        .count  (alone_count),
        .done   (alone_done)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    always @(posedge div8)
        div8_edges++;

    always @(posedge osc_ok)
        ok_edges++;

    // Note every output bit that is ever x or z once reset has been applied
    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {count, done, div8, osc_ok, alone_count, alone_done};
    endfunction

    task automatic note_unknowns();
        logic [OUTPUT_BITS-1:0] now;
        now = outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (now[i] === 1'bx || now[i] === 1'bz)
                unknown_seen[i] = 1'b1;
    endtask

    always @(ref_clk or count or done or div8 or osc_ok or alone_count or alone_done)
        if (reset_applied)
            note_unknowns();

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("  pass: %s", what);
        end else begin
            failures++;
            $display("  FAIL: %s (count %0d, done %b, alone %0d %b, at %0t)",
                     what, count, done, alone_count, alone_done, $time);
        end
    endtask

    function automatic real predicted();
        return f_osc_hz / 8.0 * WINDOW_NS * 1.0e-9;
    endfunction

    // Wait until div8 runs and the envelope moves under 1% in 100 ns
    task automatic wait_settled(input string label);
        real previous;
        int  edges;
        bit  settled;
        settled = 1'b0;
        previous = envelope_v;
        for (int i = 0; i < 60 && !settled; i++) begin
            edges = div8_edges;
            #100;
            settled = div8_edges > edges && envelope_v > 0.0
                      && envelope_v - previous < 0.01 * envelope_v
                      && previous - envelope_v < 0.01 * envelope_v;
            previous = envelope_v;
        end
        check(settled, $sformatf("%s: envelope settled at %.3f V", label, envelope_v));
    endtask

    // Pulse start for one ref_clk cycle, returning once the counter has seen it
    task automatic pulse_start();
        @(posedge ref_clk);
        #1 start = 1'b1;
        @(posedge ref_clk);
        #1 start = 1'b0;
    endtask

    // Wait for done, giving up after a bound in ref_clk cycles
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(posedge ref_clk);
            #1 cycles++;
        end
    endtask

    // Run one window and hold count to the model's f_osc / 8 x 160 ns
    task automatic window(input string label);
        real expected;
        int  cycles;
        logic [7:0] result;
        expected = predicted();
        pulse_start();
        check(done === 1'b0, {label, ": done falls as the window starts"});
        wait_done(cycles);
        check(done === 1'b1 && cycles == DONE_CYCLES,
              $sformatf("%s: done rises %0d cycles after start", label, cycles));
        check(count - expected <= 1.0 && expected - count <= 1.0,
              $sformatf("%s: count %0d against %.2f at %.6f GHz", label, count, expected, f_osc_hz * 1e-9));
        check(alone_count === count && alone_done === done, {label, ": the counter alone agrees"});
        result = count;
        repeat (5) @(posedge ref_clk);
        #1 check(done === 1'b1 && count === result, {label, ": count and done hold until the next start"});
    endtask

    // Run one window on a stopped div8, which must read 0
    task automatic stopped_window(input string label);
        int cycles;
        pulse_start();
        check(done === 1'b0, {label, ": done falls as the window starts"});
        wait_done(cycles);
        check(done === 1'b1 && cycles == DONE_CYCLES,
              $sformatf("%s: done rises %0d cycles after start", label, cycles));
        check(count === 8'd0 && alone_count === 8'd0, $sformatf("%s: count %0d is 0", label, count));
    endtask

    // Reset with start and rst_n unknown, then release it with the oscillator off
    task automatic reset_test();
        $display("reset");
        #1 rst_n = 1'b0;
        reset_applied = 1'b1;
        #24 start = 1'b0;
        #20;
        check(count === 8'd0 && done === 1'b0 && alone_count === 8'd0 && alone_done === 1'b0,
              "count and done are 0 in reset");
        check(div8 === 1'b0 && osc_ok === 1'b0, "div8 and osc_ok are low with en low");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        #1 check(done === 1'b0 && count === 8'd0, "done stays low without start");
    endtask

    task automatic enable(input string label);
        en = 1'b1;
        test_en = 1'b1;
        wait_settled(label);
        check(osc_ok === 1'b1, {label, ": osc_ok is high"});
    endtask

    // Carrier running: windows at the model's frequency
    task automatic run_windows(input int windows);
        reset_test();
        enable("start-up");
        for (int i = 0; i < windows; i++)
            window($sformatf("window %0d", i));
    endtask

    // Every sequence of the counter on a running, stopped and restarted oscillator
    task automatic run_full();
        int cycles;
        int edges;
        run_windows(3);

        $display("reset inside a window");
        pulse_start();
        repeat (8) @(posedge ref_clk);
        #2 rst_n = 1'b0;
        #1 check(count === 8'd0 && done === 1'b0 && alone_count === 8'd0 && alone_done === 1'b0,
                 "reset clears count and done at once");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (30) @(posedge ref_clk);
        #1 check(done === 1'b0, "no window resumes after reset");
        window("after reset");

        $display("test_en low");
        test_en = 1'b0;
        #20 stopped_window("test_en low");
        test_en = 1'b1;
        wait_settled("test_en high");
        window("test_en high");

        $display("en low inside a window");
        pulse_start();
        repeat (8) @(posedge ref_clk);
        en = 1'b0;
        wait_done(cycles);
        check(done === 1'b1 && count <= predicted() + 1.0,
              $sformatf("en falls in the window: done rises, count %0d", count));
        check(osc_ok === 1'b0, "osc_ok falls with en");
        edges = div8_edges;
        #200 check(div8_edges == edges, "div8 stops with en low");
        stopped_window("en low");

        $display("en high again");
        enable("restart");
        window("restart window 0");
        window("restart window 1");
    endtask

    // Dead oscillator: div8 and osc_ok never start, and every window reads 0
    task automatic run_dead();
        reset_test();
        en = 1'b1;
        test_en = 1'b1;
        #1500;
        check(div8_edges == 0, $sformatf("dead: div8 never starts (%0d edges, envelope %.2e V)",
                                         div8_edges, envelope_v));
        check(ok_edges == 0, "dead: osc_ok never rises");
        stopped_window("dead window 0");
        stopped_window("dead window 1");
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "logic_tb: no +scenario=full|windows|dead");
        $display("logic_tb: scenario %s", scenario);
        // Icarus stops at run time on a case over a string, so compare in turn
        if (scenario == "full")
            run_full();
        else if (scenario == "windows")
            run_windows(4);
        else if (scenario == "dead")
            run_dead();
        else
            $fatal(1, "logic_tb: unknown scenario %s", scenario);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    // Bound the run
    initial begin
        #20000;
        $fatal(1, "logic_tb: time-out at %0t", $time);
    end

endmodule
