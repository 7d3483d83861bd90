// ascfbosc model run from enable
`timescale 1ns/1ps

module ascfbosc_rnm_tb;

    logic       en = 1'b0;
    logic       test_en = 1'b1;
    logic       ref_clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b0;
    real        envelope_v;
    real        f_osc_hz;
    logic       div8;
    logic       osc_ok;
    logic [7:0] count;
    logic       done;

    real    enable_ns = 10.0;
    real    stop_ns = 20000.0;
    real    ok_ns = -1.0;
    string  trace_path;
    int     trace = 0;
    int     div8_edges = 0;

    ascfbosc_rnm dut (.*);

    always #5 ref_clk = ~ref_clk;

    always @(posedge div8)
        div8_edges++;

    always @(posedge osc_ok)
        if (ok_ns < 0.0)
            ok_ns = $realtime;

    // Log the envelope once a nanosecond
    always #1 begin
        if (trace != 0)
            $fwrite(trace, "%.1f %.6e %0d\n", $realtime, envelope_v, osc_ok);
    end

    initial begin
        void'($value$plusargs("stop_ns=%f", stop_ns));
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "cannot write %s", trace_path);
            $fwrite(trace, "time_ns envelope_v osc_ok\n");
        end

        // enable at 10 ns, release the counter's reset, stop at stop_ns
        fork
            begin
                #1;
                $display("f_osc_hz = %.6f", f_osc_hz);
                if (dut.growth_tau_ns > 0.0)
                    $display("growth_tau_ns = %.4f", dut.growth_tau_ns);
            end
            begin
                #(enable_ns);
                en = 1'b1;
                rst_n = 1'b1;
            end
        join_none
        #(stop_ns);

        $display("enable_ns = %.3f", enable_ns);
        if (ok_ns >= 0.0)
            $display("osc_ok_ns = %.3f", ok_ns);
        $display("div8_edges = %0d", div8_edges);
        $display("final_envelope_v = %.6e", envelope_v);
        if (trace != 0) begin
            $fclose(trace);
            trace = 0;
        end
        $finish;
    end

endmodule
