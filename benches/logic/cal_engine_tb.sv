`timescale 1ns / 1ps

module cal_engine_tb;

    localparam realtime PERIOD = 10us;
    localparam real STEP_MV = 0.39;
    localparam real CENTRE_CODE = 31.5;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;
    localparam int CYCLES_TO_DONE = 39;
    localparam int RETRY_CYCLES = 18;
    localparam int TIMEOUT_CYCLES = 200;
    localparam int STOPPED_AFTER = 24;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [5:0] trim;
    logic       cal;
    logic       done;

    cal_engine dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    real     offset_mv = 0.0;
    realtime lag = 1ns;
    bit      clock_on = 1'b1;
    int      failures = 0;
    int      checks = 0;
    int      searches = 0;
    logic [5:0] last_trim = '0;

    // clock, held low while stopped
    initial forever begin
        #(PERIOD / 2);
        clk = clock_on ? ~clk : 1'b0;
    end

    // comparator and trim dac: the input seen with cal high is the comparator's own offset plus
    // the dac's share, and comp shows a change of trim only after the comparator's lag
    function automatic real input_mv(logic [5:0] code);
        return offset_mv + STEP_MV * (real'(code) - CENTRE_CODE);
    endfunction

    always @(trim or offset_mv) begin
        automatic logic decision = input_mv(trim) > 0.0;
        comp <= #(lag) decision;
    end

    // searches started, counted as returns to the first trial while cal is high
    initial forever begin
        @(negedge clk);
        if (cal && trim == FIRST_TRIAL && last_trim != FIRST_TRIAL) searches++;
        last_trim = trim;
    end

    function automatic int expected_code(real offset);
        int code = -1;
        for (int trial = 0; trial < 64; trial++)
            if (offset + STEP_MV * (real'(trial) - CENTRE_CODE) <= 0.0) code = trial;
        return code < 0 ? 0 : code;
    endfunction

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("fail: %s", what);
        end
    endtask

    task automatic start_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        searches = 0;
        rst_n = 1'b1;
    endtask

    task automatic finish(output int cycles);
        cycles = 0;
        while (!done && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    // one calibration from reset, checked against the ideal search
    task automatic calibrate(input real offset, input realtime comparator_lag, input string label);
        int cycles;
        int code;
        bit rail;
        offset_mv = offset;
        lag = comparator_lag;
        start_reset();
        finish(cycles);
        code = expected_code(offset);
        rail = (code == 0 || code == 63);
        check(done === 1'b1, $sformatf("%s: done after %0d cycles", label, cycles));
        check(cal === 1'b0, $sformatf("%s: cal still high after done", label));
        check(trim === 6'(code), $sformatf("%s: code %0d, %0d expected", label, trim, code));
        check(searches == (rail ? 2 : 1), $sformatf("%s: %0d searches", label, searches));
        check(cycles == CYCLES_TO_DONE + (rail ? RETRY_CYCLES : 0),
              $sformatf("%s: done %0d cycles after reset", label, cycles));
        if (offset > -STEP_MV * CENTRE_CODE && offset < STEP_MV * (63.0 - CENTRE_CODE + 1.0))
            check(input_mv(trim) <= 0.0 && input_mv(trim) > -STEP_MV,
                  $sformatf("%s: residual %.3f mV", label, input_mv(trim)));
    endtask

    initial begin
        int cycles;
        logic [5:0] held;

        // offsets across the trim range, both signs, with a quick and a slow comparator
        for (real offset = -12.1; offset < 12.2; offset += 0.53) begin
            calibrate(offset, 1ns, $sformatf("offset %.2f mV", offset));
            calibrate(-offset, 9.9us, $sformatf("offset %.2f mV, slow comparator", -offset));
        end

        // offsets beyond the range search once more and stay at the rail
        calibrate(14.0, 1ns, "offset 14 mV");
        calibrate(-14.0, 1ns, "offset -14 mV");
        calibrate(25.0, 9.9us, "offset 25 mV, slow comparator");
        calibrate(-25.0, 9.9us, "offset -25 mV, slow comparator");

        // reset during the search clears every output at once
        offset_mv = 3.3;
        lag = 5us;
        start_reset();
        repeat (27) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(trim === 6'd0 && cal === 1'b0 && done === 1'b0, "outputs after reset in the search");
        calibrate(3.3, 5us, "calibration after reset in the search");

        // clock stopped in the search for 20 periods
        offset_mv = -4.7;
        lag = 9.9us;
        start_reset();
        repeat (STOPPED_AFTER) @(posedge clk);
        clock_on = 1'b0;
        #(20 * PERIOD);
        clock_on = 1'b1;
        finish(cycles);
        check(done === 1'b1 && trim === 6'(expected_code(-4.7)),
              $sformatf("clock stopped in the search: code %0d, %0d expected", trim, expected_code(-4.7)));
        check(STOPPED_AFTER + cycles == CYCLES_TO_DONE,
              $sformatf("clock stopped in the search: done %0d cycles after reset", STOPPED_AFTER + cycles));

        // clock stopped after done: the code and done hold
        held = trim;
        clock_on = 1'b0;
        #(50 * PERIOD);
        check(done === 1'b1 && trim === held && cal === 1'b0, "outputs with the clock stopped after done");
        clock_on = 1'b1;

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
