// Model checks and calibration runs

`timescale 1ns/1fs

module model_tb;

    localparam real REF_PERIOD_NS = 31.25;
    localparam real REF_HZ = 32.0e6;
    localparam int DONE_CYCLES = 20000;
    localparam int MODE_CYCLES = 200;

    real supply;
    real tune;

    // Bench lines, for the check points and settling
    logic bench_drive = 1'b1;
    logic bench_outer = 1'b0, bench_inner = 1'b0;
    logic bench_even = 1'b0, bench_exp = 1'b0, bench_odd = 1'b0;
    logic [3:0] bench_code = 4'd0;

    // FSM lines
    logic clk_ref = 1'b0;
    logic rst_n;
    logic [3:0] window = 4'd10;
    logic [15:0] target = 16'd0;
    logic en_outer, en_inner, sw_even, sw_exp, sw_odd;
    logic [3:0] code;
    logic presc_en, mode_done, done, fail;
    logic [1:0] mode;
    real outp, outn;
    logic presc;

    // Model on the bench lines until a search takes it over
    logic [4:0] lines;
    logic [3:0] setting;
    assign lines = bench_drive ? {bench_outer, bench_inner, bench_even, bench_exp, bench_odd}
                               : {en_outer, en_inner, sw_even, sw_exp, sw_odd};
    assign setting = bench_drive ? bench_code : code;

    lowtrio_model #(.CARRIER(1'b0)) model (
        .VDD(supply), .VSS(0.0), .IREF(100.0e-6), .EN(1'b1),
        .EN_OUTER(lines[4]), .EN_INNER(lines[3]),
        .SW_EVEN(lines[2]), .SW_EXP(lines[1]), .SW_ODD(lines[0]),
        .CODE(setting), .VTUNE(tune), .PRESC_EN(presc_en && !bench_drive),
        .OUTP(outp), .OUTN(outn), .PRESC(presc)
    );

    cal_fsm fsm (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done, .fail
    );

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Drive the bench model into one band
    task automatic select(input int band);
        {bench_outer, bench_inner, bench_even, bench_exp, bench_odd} =
            (band == 1) ? 5'b10100 : (band == 2) ? 5'b01010 : 5'b10001;
    endtask

    function automatic logic [15:0] goal(real ghz, int log2_window);
        return 16'($rtoi((2.0 ** log2_window) * ghz * 1.0e9 / (16.0 * REF_HZ) + 0.5));
    endfunction

    // Band centre targets of the transistor search, GHz
    function automatic real search_target(int band);
        return (band == 1) ? 3.58 : (band == 2) ? 4.13 : 4.78;
    endfunction

    // Run one search from reset and wait for its end
    task automatic search(input real ghz, input int log2_window, input logic whole, output logic finished);
        int cycles;
        bench_drive = 1'b0;
        rst_n = 1'b0;
        window = 4'(log2_window);
        target = goal(ghz, log2_window);
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        cycles = 0;
        while (!(whole ? done : mode_done) && cycles < (whole ? DONE_CYCLES : MODE_CYCLES)) begin
            @(negedge clk_ref);
            cycles++;
        end
        finished = whole ? done : mode_done;
    endtask

    // Print the model at each check point of a file of band, code and volts
    task automatic print_checks(input string path);
        string line;
        int file, band, code_point;
        real volts;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%d %d %f", band, code_point, volts) != 3)
                continue;
            $display("check %0d %0d %.4f %.9f", band, code_point, volts,
                     model.settled_ghz(2'(band), 4'(code_point), volts, supply));
        end
        $fclose(file);
    endtask

    // Time a code 15 to 0 step in each band to 0.1%
    task automatic time_settling();
        real start, settled, final_ghz;
        for (int band = 1; band <= 3; band++) begin
            select(band);
            bench_code = 4'd15;
            #200;
            bench_code = 4'd0;
            start = $realtime;
            final_ghz = model.settled_ghz(2'(band), 4'd0, tune, supply);
            settled = 0.0;
            repeat (10000) begin
                #0.01;
                if ($abs(model.present_ghz() / final_ghz - 1.0) > 1.0e-3)
                    settled = $realtime - start;
            end
            $display("settle %0d %.4f", band, settled);
        end
    endtask

    // Calibrate every target of a file at WINDOW = 10
    task automatic calibrate(input string path);
        string line;
        int file;
        real ghz, final_ghz, error_pct;
        logic finished;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%f", ghz) != 1)
                continue;
            search(ghz, 10, 1'b1, finished);
            if (!finished) begin
                $display("channel %.6f unfinished", ghz);
                continue;
            end
            final_ghz = model.settled_ghz(mode, code, tune, supply);
            error_pct = 100.0 * (final_ghz - ghz) / ghz;
            $display("channel %.6f %0d %0d %0d %.6f %.4f", ghz, mode, code, fail, final_ghz, error_pct);
        end
        $fclose(file);
    endtask

    // Search the three band centres at WINDOW = 2
    task automatic search_centres();
        real ghz;
        logic finished;
        for (int band = 1; band <= 3; band++) begin
            ghz = search_target(band);
            search(ghz, 2, 1'b0, finished);
            if (finished)
                $display("search %0d %.4f %0d", band, ghz, mode);
            else
                $display("search %0d %.4f unfinished", band, ghz);
        end
    endtask

    // Run the parts that the plusargs ask for
    initial begin
        string path;

        // Reset from time zero, so that the PRESC-domain counters see its edge
        rst_n = 1'b0;

        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "no +vdd");
        tune = supply / 2.0;
        if ($value$plusargs("checks=%s", path)) begin
            print_checks(path);
            time_settling();
        end
        if ($value$plusargs("channels=%s", path))
            calibrate(path);
        if ($test$plusargs("search"))
            search_centres();
        $display("model_tb: end");
        $finish;
    end

endmodule
