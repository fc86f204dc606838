`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp = 1'bx;
    logic [5:0] trim;
    logic       cal;
    logic       done;
    logic [OUTPUTS-1:0] unknown_seen = '0;

    cal_engine dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    always #5000 clk = ~clk;

    // every output bit that is x or z at a check is counted once
    task automatic look(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {trim, cal, done};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown_seen[bit_index]) begin
                unknown_seen[bit_index] = 1'b1;
                $display("unknown: output bit %0d %s", bit_index, when);
            end
    endtask

    initial begin
        // power-up with reset and comp unknown, then reset asserted between clock edges
        repeat (3) @(posedge clk);
        #2500 rst_n = 1'b0;
        #1 look("just after reset");
        repeat (4) begin
            @(posedge clk);
            #1 look("with reset held and comp unknown");
        end

        // released with comp still unknown: the engine waits, and its outputs must stay known
        @(negedge clk) rst_n = 1'b1;
        repeat (18) begin
            @(posedge clk);
            #1 look("in the wait after reset");
        end

        // the rest of the calibration with a known comp
        comp = 1'b0;
        repeat (60) begin
            @(posedge clk);
            #1 look("in the calibration after reset");
        end
        if (done !== 1'b1) $display("error: done did not rise");
        else $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
