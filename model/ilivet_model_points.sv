// =============================================================================
// ilivet_model_points.sv   Model conversions at listed operating points
// =============================================================================
`timescale 1ns/1fs

module ilivet_model_points;

    localparam real CLK_PERIOD_NS = 20.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    real         shift_mv = 0.0;
    real         temp_c   = 27.0;
    real         vdd_v    = 1.8;
    real         va_v;
    real         psense_v;
    real         freq_mhz;
    logic        en;
    logic        ckv;
    logic        ck4;
    logic [11:0] count;
    logic        done;
    logic        ovf;

    ilivet_model model (
        .SHIFT_MV (shift_mv),
        .TEMP_C   (temp_c),
        .VDD_V    (vdd_v),
        .EN       (en),
        .VA_V     (va_v),
        .PSENSE_V (psense_v),
        .FREQ_MHZ (freq_mhz),
        .CKV      (ckv),
        .CK4      (ck4)
    );

    ilivet_ctrl ctrl (
        .CLK   (clk),
        .RST_N (rst_n),
        .START (start),
        .CK4   (ck4),
        .COUNT (count),
        .DONE  (done),
        .OVF   (ovf),
        .EN    (en)
    );

    always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // One conversion for each line of the points file: shift in mV, temperature
    // in C, supply in V
    // -------------------------------------------------------------------------
    initial begin
        string path;
        int    file;
        int    fields;
        int    index;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "no +points=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f %f\n", shift_mv, temp_c, vdd_v);
            if (fields != 3)
                $fatal(1, "unreadable line %0d in %s", index + 1, path);
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            @(negedge clk);
            $display("point %0d shift_mv %.6g temp_c %.6g vdd_v %.6g va_v %.9g psense_v %.9g freq_mhz %.9g count %0d ovf %0d",
                     index, shift_mv, temp_c, vdd_v, va_v, psense_v, freq_mhz, count, ovf);
            index++;
        end
        $fclose(file);
        $display("points = %0d", index);
        $finish;
    end

endmodule
