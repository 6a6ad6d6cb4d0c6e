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

`include "tb_ilivet_checks.svh"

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

    // One conversion from START to DONE. Extra START pulses land in the wake,
    // window and drain phases when disturb is set. The task returns settle
    // cycles after DONE rises, so a settle of 0 lets the next START meet the
    // first cycle of DONE.
    task automatic convert(input string name, input bit disturb, input int settle);
        int  expected;
        real frequency;

        frequency = 500.0 / ck4_half;
        begin_conversion();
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
        $display("%-28s %8.3f MHz  edges %4d  COUNT %4d  OVF %0d  closest edge %6.3f ns",
                 name, frequency, reference, count, ovf, closest_edge);

        check_conversion(name, expected);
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
