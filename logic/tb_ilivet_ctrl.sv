// =============================================================================
// tb_ilivet_ctrl.sv   Self-checking testbench of the conversion logic
// =============================================================================
`timescale 1ns/1ps

module tb_ilivet_ctrl;

    localparam int  WAKE_CYCLES    = 50;
    localparam int  WINDOW_CYCLES  = 1000;
    localparam int  DRAIN_CYCLES   = 8;
    localparam int  FULL_SCALE     = 4095;
    localparam real CLK_PERIOD     = 20.0;     // ns
    localparam real EXACT_MARGIN   = 0.1;      // ns from a window edge to the nearest CK4 edge
    localparam real TIME_TOLERANCE = 0.001;    // ns

    // -------------------------------------------------------------------------
    // Stimulus and device under test
    // -------------------------------------------------------------------------
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        ck4;
    logic [11:0] count;
    logic        done;
    logic        ovf;
    logic        en;

    ilivet_ctrl dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .START (start),
        .CK4   (ck4),
        .COUNT (count),
        .DONE  (done),
        .OVF   (ovf),
        .EN    (en)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Behavioural CK4 source
    // -------------------------------------------------------------------------
    // The free-running source keeps toggling while EN is low, which is harder
    // on the logic than the core. The gated mode starts it a wake time after
    // EN rises and stops it shortly after EN falls, as the ring does.
    real  ck4_half     = 8.0;
    real  ck4_phase    = 0.0;
    real  ck4_wake     = 300.0;
    real  ck4_stop     = 2.0;
    logic ck4_enable   = 1'b0;
    logic ck4_free     = 1'b0;
    logic ck4_gated    = 1'b0;
    logic ck4_float    = 1'b1;
    logic ring_running = 1'b0;

    always begin
        if (ck4_enable) begin
            #(ck4_half) ck4_free = ~ck4_free;
        end else begin
            ck4_free = 1'b0;
            @(posedge ck4_enable);
            #(ck4_phase);
        end
    end

    always @(posedge en) ring_running <= #(ck4_wake) 1'b1;
    always @(negedge en) ring_running <= #(ck4_stop) 1'b0;

    assign ck4 = ck4_float ? 1'bz : (ck4_gated ? (ck4_free & ring_running) : ck4_free);

    // -------------------------------------------------------------------------
    // Co-simulation top, inputs passing through x as an adc_bridge gives them
    // -------------------------------------------------------------------------
`ifdef ILIVET_COSIM
    logic        clk_bridged = 1'b0;
    logic        ck4_bridged = 1'b0;
    logic [14:0] pins_out;

    always @(clk) begin
        clk_bridged = 1'bx;
        #0.02 clk_bridged = clk;
    end

    always @(ck4) begin
        ck4_bridged = 1'bx;
        #0.02 ck4_bridged = ck4;
    end

    ilivet_ctrl_cosim cosim (
        .PINS_IN  ({clk_bridged, rst_n, start, ck4_bridged}),
        .PINS_OUT (pins_out)
    );
`endif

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

    always @(count or ovf) begin
        if (holding)
            hold_errors++;
    end

    // -------------------------------------------------------------------------
    // Tasks
    // -------------------------------------------------------------------------
    // The first rising edge comes phase_ns plus half a period after a CLK edge
    task automatic set_ck4(input real frequency_mhz, input real phase_ns, input bit gated);
        ck4_enable = 1'b0;
        #(4.0 * ck4_half + 1.0);
        @(posedge clk);
        ck4_half   = 500.0 / frequency_mhz;
        ck4_phase  = phase_ns;
        ck4_gated  = gated;
        ck4_float  = 1'b0;
        ck4_enable = 1'b1;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic delay_until(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // One conversion from START to DONE. Extra START pulses land in the wake,
    // window and drain phases when disturb is set. The task returns settle
    // cycles after DONE rises, so a settle of 0 lets the next START meet the
    // first cycle of DONE.
    task automatic convert(input string name, input bit disturb, input int settle);
        int  expected;
        bit  exact;
        real frequency;

        frequency      = 500.0 / ck4_half;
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
        @(negedge clk) start = 1'b0;

        if (disturb) begin
            repeat (10) @(negedge clk);
            pulse_start();
            delay_until(window_open + 5.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_close - 3.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_close + 2.0 * CLK_PERIOD);
            pulse_start();
        end

        delay_until(done_rise + 1.0 + settle * CLK_PERIOD);
        tracking = 1'b0;

        expected = (reference > FULL_SCALE) ? FULL_SCALE : reference;
        exact    = closest_edge > EXACT_MARGIN;
        $display("%-28s %8.3f MHz  edges %4d  COUNT %4d  OVF %0d  closest edge %6.3f ns",
                 name, frequency, reference, count, ovf, closest_edge);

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

    task automatic hold_for(input int cycles, input string name);
        repeat (cycles) @(negedge clk);
        check(hold_errors == 0 && done === 1'b1, $sformatf("%s: COUNT, OVF or DONE moved while held", name));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        int seed;
        seed = 17;
        $timeformat(-9, 3, " ns", 0);

        // reset with CK4 floating, as with the core unpowered
        repeat (3) @(negedge clk);
        watch_unknown = 1'b1;
        check(!$isunknown(observed) && {count, done, ovf, en} == '0, "outputs zero and known in reset");
        pulse_start();
        repeat (2) @(negedge clk);
        check(en === 1'b0, "START ignored in reset");
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(!$isunknown(observed) && {count, done, ovf, en} == '0, "outputs zero and known after reset with CK4 floating");

        // conversions over the CK4 range
        set_ck4(25.0, 3.0, 1'b0);
        convert("25 MHz", 1'b0, 3);
        hold_for(20, "25 MHz");

        set_ck4(62.5, 3.0, 1'b0);
        convert("62.5 MHz", 1'b0, 3);
        hold_for(20, "62.5 MHz");

        set_ck4(50.0, 10.0, 1'b0);
        convert("50 MHz on CLK edges", 1'b0, 3);

        set_ck4(150.0, 1.3, 1'b0);
        convert("150 MHz", 1'b0, 3);

        set_ck4(204.0, 0.7, 1'b0);
        convert("204 MHz", 1'b0, 3);

        set_ck4(205.0, 0.7, 1'b0);
        convert("205 MHz saturates", 1'b0, 3);
        hold_for(20, "205 MHz");

        set_ck4(250.0, 0.3, 1'b0);
        convert("250 MHz saturates", 1'b0, 3);

        // CK4 gated by EN as the core runs it
        set_ck4(97.3, 2.1, 1'b1);
        convert("97.3 MHz gated by EN", 1'b0, 3);

        // START pulses during a conversion, then back to back
        set_ck4(62.5, 5.5, 1'b0);
        convert("62.5 MHz with extra START", 1'b1, 0);
        convert("62.5 MHz back to back", 1'b0, 0);
        convert("62.5 MHz back to back again", 1'b0, 3);

        // random phases and frequencies, fixed seed
        repeat (4) begin
            real frequency, phase;
            frequency = 25.0 + ({$random(seed)} % 18000) / 100.0;
            phase     = ({$random(seed)} % 1000) / 100.0;
            set_ck4(frequency, phase, 1'b0);
            convert("random", 1'b0, 3);
        end

        // asynchronous reset during a window, between CLK edges
        set_ck4(62.5, 3.0, 1'b0);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (200) @(negedge clk);
        #3 rst_n = 1'b0;
        #1;
        check(!$isunknown(observed) && {count, done, ovf, en} == '0, "outputs cleared by RST_N before the next CLK edge");
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(!$isunknown(observed) && {count, done, ovf, en} == '0, "outputs zero and known after a reset in a window");
        convert("62.5 MHz after reset", 1'b0, 3);

        // reset with CK4 left floating after a conversion
        ck4_enable = 1'b0;
        ck4_float  = 1'b1;
        #3 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(!$isunknown(observed) && {count, done, ovf, en} == '0, "outputs zero and known after a second reset");

        check(unknown_outputs == 0, $sformatf("%0d unknown outputs after reset", unknown_outputs));

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "conversion logic bench failed");
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
