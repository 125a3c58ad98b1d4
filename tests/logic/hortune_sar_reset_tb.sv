// hortune_sar reset test

`timescale 1ns / 1ps

module hortune_sar_reset_tb;

    localparam time PERIOD       = 100ns;
    localparam time RESET_SKEW   = 25ns;
    localparam int  TARGET       = 22;
    localparam int  RESET_CYCLES = 4;
    localparam int  DONE_LIMIT   = 128;
    localparam int  AFTER_DONE   = 16;
    localparam int  CYCLE_LIMIT  = 20000;

    // rst_n starts low without an event, so the first clock edge is what
    // clears the synchroniser, as after a supply ramp with reset held.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       rst;
    logic       az;
    logic       step;
    logic       cmp_clk;
    logic       done;

    logic armed     = 1'b0;
    int   unknowns  = 0;
    int   checks    = 0;
    int   cycles    = 0;

    hortune_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .code    (code),
        .rst     (rst),
        .az      (az),
        .step    (step),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    hortune_replica_model replica (
        .clk     (clk),
        .code    (code),
        .rst     (rst),
        .az      (az),
        .step    (step),
        .cmp_clk (cmp_clk),
        .target  (TARGET),
        .cmp     (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that hangs
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "hortune_sar_reset_tb: cycle limit of %0d reached", CYCLE_LIMIT);
    end

    task automatic report(input string name, input string value, input string where);
        unknowns++;
        $display("hortune_sar_reset_tb: UNKNOWN %s is %s at %0t ns, %s", name, value, $time, where);
    endtask

    // Count one event for each output that holds an x or z bit
    task automatic check_outputs(input string where);
        checks++;
        if ($isunknown(code))    report("code", $sformatf("%b", code), where);
        if ($isunknown(rst))     report("rst", $sformatf("%b", rst), where);
        if ($isunknown(az))      report("az", $sformatf("%b", az), where);
        if ($isunknown(step))    report("step", $sformatf("%b", step), where);
        if ($isunknown(cmp_clk)) report("cmp_clk", $sformatf("%b", cmp_clk), where);
        if ($isunknown(done))    report("done", $sformatf("%b", done), where);
    endtask

    // Check 1 ns after every clock and reset edge once armed
    always @(posedge clk or negedge clk) begin
        if (armed) begin
            #1;
            check_outputs(clk ? "after a rising clock edge" : "after a falling clock edge");
        end
    end

    always @(rst_n) begin
        if (armed) begin
            #1;
            check_outputs(rst_n ? "after reset release" : "after reset assertion");
        end
    end

    // Release reset between clock edges and run to done
    task automatic release_and_finish(input string label);
        int count;

        @(negedge clk);
        #RESET_SKEW;
        rst_n = 1'b1;

        count = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            #1;
            count++;
            if (count >= DONE_LIMIT)
                $fatal(1, "hortune_sar_reset_tb: %s: done did not rise within %0d cycles, so the search to done is not covered",
                       label, DONE_LIMIT);
        end

        repeat (AFTER_DONE) @(posedge clk);
        #1;
        $display("hortune_sar_reset_tb: %s: done after %0d cycles, code %b, %0d unknowns so far",
                 label, count, code, unknowns);
    endtask

    // Assert reset between clock edges and hold it
    task automatic assert_reset();
        @(negedge clk);
        #RESET_SKEW;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
    endtask

    // Start a search from reset, cut it and run the next one to done
    task automatic cut_search(input int point);
        assert_reset();
        @(negedge clk);
        #RESET_SKEW;
        rst_n = 1'b1;
        repeat (point) @(posedge clk);
        assert_reset();
        release_and_finish($sformatf("search after a cut at cycle %0d", point));
    endtask

    initial begin
        // Arm at the first clock edge with rst_n low
        @(posedge clk);
        while (rst_n !== 1'b0)
            @(posedge clk);
        #1;
        armed = 1'b1;
        check_outputs("after the first clock edge in reset");

        // Power-up reset
        repeat (RESET_CYCLES - 1) @(posedge clk);
        release_and_finish("search from power-up reset");

        // Cut after this many clock edges: auto-zero of bit 4, compare of
        // bit 3, and the trial reset of bit 0
        cut_search(8);
        cut_search(24);
        cut_search(47);

        $display("hortune_sar_reset_tb: %0d checks, %0d unknowns", checks, unknowns);
        $finish;
    end

endmodule
