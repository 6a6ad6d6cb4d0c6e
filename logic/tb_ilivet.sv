// =============================================================================
// tb_ilivet.sv   Conversion logic around the real-number model
// =============================================================================
`timescale 1ns/1fs

module tb_ilivet;

    localparam int  WAKE_CYCLES    = 50;
    localparam int  WINDOW_CYCLES  = 1000;
    localparam int  DRAIN_CYCLES   = 8;
    localparam int  FULL_SCALE     = 4095;
    localparam int  SYNC_EDGES     = 2;        // CK4 edges the window synchroniser takes to open
    localparam real CLK_PERIOD     = 20.0;     // ns
    localparam real EXACT_MARGIN   = 0.1;      // ns from a window edge to the nearest CK4 edge
    localparam real TIME_TOLERANCE = 0.001;    // ns

    localparam int  IDLE    = 0;
    localparam int  WAKE    = 1;
    localparam int  WINDOW  = 2;
    localparam int  DRAIN   = 3;
    localparam int  CAPTURE = 4;

    // -------------------------------------------------------------------------
    // Stimulus, model and device under test
    // -------------------------------------------------------------------------
    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        start     = 1'b0;
    real         shift_mv  = 0.0;
    real         temp_c    = 27.0;
    real         vdd_v     = 1.8;
    logic        fast_ring = 1'b0;
    logic        ring_gate = 1'b1;
    real         nominal_freq;
    real         fast_freq;
    logic        nominal_ck4;
    logic        fast_ck4;
    logic        ck4;
    logic [11:0] count;
    logic        done;
    logic        ovf;
    logic        en;

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // The budget targets have no temperature or supply terms, so these are set
    // here to give every point of the sweep a frequency of its own.
    ilivet_model #(
        .SENSE_TEMP      (-1.0e-3),
        .VCO_TEMP        (-2.0e-3),
        .VCO_SUPPLY      (0.3),
        .FOLLOWER_SUPPLY (0.05)
    ) nominal (
        .SHIFT_MV (shift_mv),
        .TEMP_C   (temp_c),
        .VDD_V    (vdd_v),
        .EN       (en & ~fast_ring),
        .VA_V     (),
        .PSENSE_V (),
        .FREQ_MHZ (nominal_freq),
        .CKV      (),
        .CK4      (nominal_ck4)
    );

    // ring beyond the counter's range
    ilivet_model #(
        .FREQ_LEVEL_MHZ (1000.0)
    ) fast (
        .SHIFT_MV (shift_mv),
        .TEMP_C   (temp_c),
        .VDD_V    (vdd_v),
        .EN       (en & fast_ring),
        .VA_V     (),
        .PSENSE_V (),
        .FREQ_MHZ (fast_freq),
        .CKV      (),
        .CK4      (fast_ck4)
    );

    // A stopped ring is a bench gate on CK4, held low
    assign ck4 = (fast_ring ? fast_ck4 : nominal_ck4) & ring_gate;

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

`ifdef ILIVET_COSIM
    logic [14:0] pins_out;

    ilivet_ctrl_cosim cosim (
        .PINS_IN  ({clk, rst_n, start, ck4}),
        .PINS_OUT (pins_out)
    );
`endif

`include "tb_ilivet_checks.svh"

    // -------------------------------------------------------------------------
    // Tasks
    // -------------------------------------------------------------------------
    task automatic set_point(input real shift, input real temperature, input real supply);
        shift_mv = shift;
        temp_c   = temperature;
        vdd_v    = supply;
    endtask

    // One conversion from START to DONE. START stays high for start_cycles
    // cycles, or is left high when that is 0. With disturb set, START pulses
    // fall in the wake, window, drain and capture cycles. The task returns
    // settle cycles after DONE rises, so a settle of 0 lets the next START meet
    // the first cycle of DONE.
    task automatic convert(input string name, input int start_cycles, input bit disturb, input int settle);
        int  expected;
        int  predicted_count;
        bit  stopped;
        real frequency;
        real predicted;

        begin_conversion();
        if (start_cycles > 0) begin
            repeat (start_cycles) @(negedge clk);
            start = 1'b0;
        end

        if (disturb) begin
            delay_until(start_edge + 10.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_open - 2.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_open + 5.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_open + 0.5 * WINDOW_CYCLES * CLK_PERIOD);
            pulse_start();
            delay_until(window_close - 3.0 * CLK_PERIOD);
            pulse_start();
            delay_until(window_close + 2.0 * CLK_PERIOD);
            pulse_start();
            delay_until(enable_fall - 2.0 * CLK_PERIOD);
            pulse_start();
            delay_until(enable_fall + 1.0);
            pulse_start();
        end

        delay_until(done_rise + 1.0 + settle * CLK_PERIOD);
        tracking = 1'b0;

        // A stopped ring never carries the window's closing edge through the
        // synchroniser, so the two edges it took at the opening are not returned.
        stopped   = !ring_gate;
        frequency = fast_ring ? fast_freq : nominal_freq;
        predicted = frequency * WINDOW_CYCLES * CLK_PERIOD / 4000.0;
        if (stopped)
            expected = (reference > SYNC_EDGES) ? reference - SYNC_EDGES : 0;
        else
            expected = (reference > FULL_SCALE) ? FULL_SCALE : reference;
        predicted_count = (predicted > FULL_SCALE) ? FULL_SCALE : $rtoi(predicted + 0.5);
        $display("%-48s %6.1f mV %5.1f C %5.2f V %9.3f MHz  model %8.2f  edges %4d  COUNT %4d  OVF %0d",
                 name, shift_mv, temp_c, vdd_v, frequency, predicted, reference, count, ovf);

        if (!stopped)
            check(count + 1 >= predicted_count && count <= predicted_count + 1,
                  $sformatf("%s: COUNT %0d, the model's %0.3f MHz gives %0d", name, count, frequency, predicted_count));
        check_conversion(name, expected);
    endtask

    task automatic hold_for(input int cycles, input string name);
        repeat (cycles) @(negedge clk);
        check(hold_errors == 0 && done === 1'b1 && en === 1'b0,
              $sformatf("%s: COUNT, OVF, DONE or EN moved while held", name));
        holding = 1'b0;
    endtask

    // RST_N falls between CLK edges, after_start past a START edge, or in idle
    // when after_start is negative. A clean conversion follows the release.
    task automatic reset_in(input string name, input real after_start, input int state,
                            input bit done_expected, input bit release_on_edge);
        bit lost;

        holding = 1'b0;
        if (after_start >= 0.0) begin
            @(negedge clk) start = 1'b1;
            @(posedge clk) start_edge = $realtime;
            @(negedge clk) start = 1'b0;
            delay_until(start_edge + after_start);
        end else begin
            repeat (20) @(negedge clk);
            #7;
        end
        check(dut.state == state && done === done_expected,
              $sformatf("%s: state %0d DONE %b before the reset, expected state %0d", name, dut.state, done, state));

        // the clear is asynchronous
        rst_n = 1'b0;
        #1;
        check(cleared(), $sformatf("%s: outputs not cleared by RST_N before the next CLK edge", name));

        lost = 1'b0;
        fork
            begin
                pulse_start();
                repeat (3) @(negedge clk);
            end
            forever begin
                @(negedge clk or observed);
                if (!cleared())
                    lost = 1'b1;
            end
        join_any
        disable fork;
        check(!lost && cleared(), $sformatf("%s: outputs moved in reset, START given", name));

        // START with the release is seen only once the synchroniser lets go
        if (release_on_edge) begin
            @(posedge clk) rst_n = 1'b1;
        end else begin
            #3 rst_n = 1'b1;
            start = 1'b1;
            @(posedge clk) #1;
            check(en === 1'b0, $sformatf("%s: START taken on the first CLK edge after the release", name));
            @(negedge clk) start = 1'b0;
        end
        repeat (5) @(negedge clk);
        check(cleared(), $sformatf("%s: outputs not zero and known after release", name));
        check(dut.state == IDLE, $sformatf("%s: state %0d after release", name, dut.state));

        convert({name, ", next conversion"}, 1, 1'b0, 3);
        hold_for(10, name);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    real shifts[0:4]       = '{-60.0, -30.0, 0.0, 30.0, 60.0};
    real temperatures[0:2] = '{0.0, 35.0, 70.0};
    real supplies[0:2]     = '{1.62, 1.8, 1.98};

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up reset
        repeat (3) @(negedge clk);
        watch_unknown = 1'b1;
        check(cleared(), "outputs zero and known in reset");
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(cleared(), "outputs zero and known after reset");

        // sweep of shift, temperature and supply
        foreach (shifts[s])
            foreach (temperatures[t])
                foreach (supplies[v]) begin
                    set_point(shifts[s], temperatures[t], supplies[v]);
                    convert($sformatf("point %0.0f mV %0.0f C %0.2f V", shifts[s], temperatures[t], supplies[v]),
                            1, 1'b0, 3);
                    hold_for(5, "sweep");
                end

        // START held high
        set_point(0.0, 27.0, 1.8);
        convert("START held 300 cycles", 300, 1'b0, 3);
        hold_for(20, "START held 300 cycles");
        convert("START held past DONE", 0, 1'b0, 0);
        convert("restarted by the held START", 1, 1'b0, 3);
        hold_for(20, "restarted by the held START");

        // START pulses while a conversion runs
        set_point(-30.0, 70.0, 1.62);
        convert("START pulses in every phase", 1, 1'b1, 3);
        hold_for(20, "START pulses in every phase");
        convert("back to back", 1, 1'b0, 0);
        convert("back to back again", 1, 1'b0, 3);
        hold_for(20, "back to back");

        // saturating ring, then a normal conversion
        set_point(0.0, 27.0, 1.8);
        fast_ring = 1'b1;
        convert("fast ring saturates", 1, 1'b0, 3);
        check(reference > FULL_SCALE + 1, $sformatf("fast ring gives %0d edges, not above full scale", reference));
        hold_for(20, "fast ring saturates");
        fast_ring = 1'b0;
        set_point(30.0, 0.0, 1.98);
        convert("normal after saturation", 1, 1'b0, 3);
        hold_for(20, "normal after saturation");

        // ring that stops in the window, and one that stops before it opens
        fork
            convert("ring stops in the window", 1, 1'b0, 3);
            begin
                @(posedge en) #(WAKE_CYCLES * CLK_PERIOD + 7300.0);
                ring_gate = 1'b0;
            end
        join
        check(reference > 100 && reference < 1800, $sformatf("ring stopped after %0d edges in the window", reference));
        hold_for(20, "ring stops in the window");
        ring_gate = 1'b1;
        fork
            convert("ring stops before the window", 1, 1'b0, 3);
            begin
                @(posedge en) #(WAKE_CYCLES * CLK_PERIOD - 400.0);
                ring_gate = 1'b0;
            end
        join
        hold_for(20, "ring stops before the window");
        ring_gate = 1'b1;
        convert("normal after a stopped ring", 1, 1'b0, 3);
        hold_for(20, "normal after a stopped ring");

        // asynchronous reset in every state
        reset_in("reset in the wake", 20.0 * CLK_PERIOD + 7.0, WAKE, 1'b0, 1'b0);
        reset_in("reset in the window", (WAKE_CYCLES + 437) * CLK_PERIOD + 7.0, WINDOW, 1'b0, 1'b0);
        reset_in("reset in the drain", (WAKE_CYCLES + WINDOW_CYCLES + 3) * CLK_PERIOD + 7.0, DRAIN, 1'b0, 1'b0);
        reset_in("reset in the capture cycle", (WAKE_CYCLES + WINDOW_CYCLES + DRAIN_CYCLES) * CLK_PERIOD + 7.0,
                 CAPTURE, 1'b0, 1'b0);
        reset_in("reset with DONE high", -1.0, IDLE, 1'b1, 1'b0);
        reset_in("reset released on a CLK edge", -1.0, IDLE, 1'b1, 1'b1);
        rst_n = 1'b0;
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        reset_in("reset in idle", -1.0, IDLE, 1'b0, 1'b0);

        check(unknown_outputs == 0, $sformatf("%0d unknown outputs", unknown_outputs));

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "model bench of the conversion logic failed");
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
