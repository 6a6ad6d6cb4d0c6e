// =============================================================================
// tb_ilivet_checks.svh   Checks shared by the conversion-logic testbenches
// =============================================================================
// Included inside a testbench module after its device under test. Every name
// here is one of that module's signals or localparams.

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------
    int   passed          = 0;
    int   failed          = 0;
    int   unknown_outputs = 0;
    logic watch_unknown   = 1'b0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

`ifdef ILIVET_COSIM
    wire [29:0] observed = {count, done, ovf, en, pins_out};
`else
    wire [14:0] observed = {count, done, ovf, en};
`endif

    function automatic bit cleared();
        return !$isunknown(observed) && observed == '0;
    endfunction

    always @(negedge clk or observed) begin
        if (watch_unknown && $isunknown(observed)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("UNKNOWN at %t: COUNT=%b DONE=%b OVF=%b EN=%b", $realtime, count, done, ovf, en);
        end
    end

    // -------------------------------------------------------------------------
    // Reference edge count and output timing
    // -------------------------------------------------------------------------
    real  start_edge     = -1.0;
    real  window_open    = -1.0;
    real  window_close   = -1.0;
    real  enable_fall    = -1.0;
    real  done_rise      = -1.0;
    real  closest_edge   = 1.0e9;
    real  en_rise_seen   = -1.0;
    real  en_fall_seen   = -1.0;
    real  done_rise_seen = -1.0;
    int   reference      = 0;
    int   timing_errors  = 0;
    int   hold_errors    = 0;
    logic tracking       = 1'b0;
    logic holding        = 1'b0;

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    always @(posedge ck4) begin
        if (tracking) begin
            if ($realtime > window_open && $realtime < window_close)
                reference++;
            if (distance($realtime, window_open) < closest_edge)
                closest_edge = distance($realtime, window_open);
            if (distance($realtime, window_close) < closest_edge)
                closest_edge = distance($realtime, window_close);
        end
    end

    always @(posedge en)   if (tracking) en_rise_seen   = $realtime;
    always @(negedge en)   if (tracking) en_fall_seen   = $realtime;
    always @(posedge done) if (tracking) done_rise_seen = $realtime;

    always @(negedge clk) begin
        if (tracking) begin
            if (en !== ($realtime > start_edge && $realtime < enable_fall))
                timing_errors++;
            if (done !== ($realtime > done_rise))
                timing_errors++;
            if (!done && (count !== '0 || ovf !== 1'b0))
                timing_errors++;
`ifdef ILIVET_COSIM
            if (pins_out[14:13] !== {en, done})
                timing_errors++;
`endif
        end
    end

    always @(count or ovf or done or en) begin
        if (holding)
            hold_errors++;
    end

    // -------------------------------------------------------------------------
    // Shared tasks
    // -------------------------------------------------------------------------
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic delay_until(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // START on the next CLK edge, and the window's edges expected from it
    task automatic begin_conversion();
        reference      = 0;
        closest_edge   = 1.0e9;
        timing_errors  = 0;
        hold_errors    = 0;
        en_rise_seen   = -1.0;
        en_fall_seen   = -1.0;
        done_rise_seen = -1.0;

        @(negedge clk) start = 1'b1;
        @(posedge clk);
        holding      = 1'b0;
        start_edge   = $realtime;
        window_open  = start_edge + WAKE_CYCLES * CLK_PERIOD;
        window_close = window_open + WINDOW_CYCLES * CLK_PERIOD;
        enable_fall  = window_close + DRAIN_CYCLES * CLK_PERIOD;
        done_rise    = enable_fall + CLK_PERIOD;
        tracking     = 1'b1;
    endtask

    // COUNT, OVF, EN, DONE and the co-simulation top after one conversion
    task automatic check_conversion(input string name, input int expected);
        bit exact;

        exact = closest_edge > EXACT_MARGIN;
        if (exact)
            check(count == expected, $sformatf("%s: COUNT %0d, expected exactly %0d", name, count, expected));
        else
            check(count + 1 >= expected && count <= expected + 1,
                  $sformatf("%s: COUNT %0d, expected %0d +- 1", name, count, expected));
        check(ovf == (count == FULL_SCALE), $sformatf("%s: OVF %0d with COUNT %0d", name, ovf, count));
        if (reference > FULL_SCALE + 1)
            check(ovf === 1'b1 && count == FULL_SCALE, $sformatf("%s: no saturation at %0d edges", name, reference));
        if (reference < FULL_SCALE - 1)
            check(ovf === 1'b0, $sformatf("%s: OVF set at %0d edges", name, reference));
        check(distance(en_rise_seen, start_edge) < TIME_TOLERANCE,
              $sformatf("%s: EN rose at %0t, START edge at %0t", name, en_rise_seen, start_edge));
        check(distance(en_fall_seen, enable_fall) < TIME_TOLERANCE,
              $sformatf("%s: EN fell at %0t, expected %0t", name, en_fall_seen, enable_fall));
        check(distance(done_rise_seen, done_rise) < TIME_TOLERANCE,
              $sformatf("%s: DONE rose at %0t, expected %0t", name, done_rise_seen, done_rise));
        check(timing_errors == 0, $sformatf("%s: %0d cycles with EN, DONE or the cleared outputs wrong", name, timing_errors));
`ifdef ILIVET_COSIM
        if (exact)
            check(pins_out === {en, done, ovf, count},
                  $sformatf("%s: co-simulation top gives %b, core %b", name, pins_out, {en, done, ovf, count}));
        else
            check(pins_out[14:12] === {en, done, ovf} && pins_out[11:0] + 1 >= count && pins_out[11:0] <= count + 1,
                  $sformatf("%s: co-simulation top gives %b, core %b", name, pins_out, {en, done, ovf, count}));
`endif
        holding = 1'b1;
    endtask
