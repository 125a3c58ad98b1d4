// hortune_sar self-checking testbench

`timescale 1ns / 1ps

module hortune_sar_tb;

    localparam time PERIOD          = 100ns;
    localparam int  CODES           = 32;
    localparam int  RESET_CYCLES    = 3;
    localparam int  DONE_WITHIN     = 64;
    localparam int  DONE_WAIT_LIMIT = 128;
    localparam int  HOLD_CYCLES     = 256;
    localparam int  RESTART_HOLD    = 32;
    localparam int  CUTS            = 8;
    localparam int  CYCLE_LIMIT     = 200000;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       rst;
    logic       az;
    logic       step;
    logic       cmp_clk;
    logic       done;
    int         target = 0;

    int failures = 0;
    int searches = 0;
    int cycles   = 0;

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
        .target  (target),
        .cmp     (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that hangs
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "hortune_sar_tb: cycle limit of %0d reached", CYCLE_LIMIT);
    end

    task automatic fail(input string message);
        failures++;
        $display("hortune_sar_tb: FAIL target %0d: %s", target, message);
    endtask

    task automatic check_reset_state(input string where);
        if (code !== 5'd0 || rst !== 1'b1 || az !== 1'b0 || step !== 1'b0
                || cmp_clk !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: code %b rst %b az %b step %b cmp_clk %b done %b, not the reset state",
                           where, code, rst, az, step, cmp_clk, done));
    endtask

    // Release reset mid-cycle and follow one search to its end
    task automatic search(input string label, input int hold_cycles, output int done_cycle);
        int       count;
        int       held;
        logic [4:0] found;

        @(negedge clk);
        rst_n = 1'b1;
        searches++;
        if (done !== 1'b0)
            fail($sformatf("%s: done is %b at reset release", label, done));

        // Wait for done
        done_cycle = -1;
        count = 0;
        while (done_cycle < 0 && count < DONE_WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            count++;
            if (done === 1'b1)
                done_cycle = count;
        end

        if (done_cycle < 0) begin
            fail($sformatf("%s: done did not rise within %0d cycles (done %b, code %b)",
                           label, DONE_WAIT_LIMIT, done, code));
        end else begin
            if (done_cycle > DONE_WITHIN)
                fail($sformatf("%s: done rose %0d cycles after release, limit %0d",
                               label, done_cycle, DONE_WITHIN));
            found = code;
            if (found !== target[4:0])
                fail($sformatf("%s: found code %0d (%b)", label, found, found));

            // Hold the result
            held = 0;
            while (held < hold_cycles) begin
                @(posedge clk);
                #1;
                held++;
                if (done !== 1'b1 || code !== found) begin
                    fail($sformatf("%s: %0d cycles after done, done %b and code %b, held code %b",
                                   label, held, done, code, found));
                    held = hold_cycles;
                end
            end
        end
    endtask

    // Hold reset low and check that every output sits at its reset value
    task automatic hold_reset(input string label);
        if (rst_n !== 1'b0) begin
            @(negedge clk);
            rst_n = 1'b0;
            #1;
            check_reset_state($sformatf("%s, at reset", label));
        end
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1;
            check_reset_state($sformatf("%s, in reset", label));
        end
    endtask

    // Cut a search with a reset, then search again
    task automatic cut_and_restart(input int point, input int reference_cycle);
        string label;
        int    done_cycle;

        label = $sformatf("cut at cycle %0d", point);
        hold_reset($sformatf("%s, before the search", label));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (point) @(posedge clk);
        #1;
        if (done !== 1'b0)
            fail($sformatf("%s: done is %b before the cut", label, done));
        hold_reset(label);

        search($sformatf("restart after the %s", label), RESTART_HOLD, done_cycle);
        if (done_cycle > 0 && reference_cycle > 0 && done_cycle != reference_cycle)
            fail($sformatf("restart after the %s: done after %0d cycles, %0d from a clean reset",
                           label, done_cycle, reference_cycle));
    endtask

    // Run every target code
    initial begin
        int reference_cycle;
        int earlier_failures;

        $display("hortune_sar_tb: %0d target codes, %0d reset cuts each", CODES, CUTS);
        for (int code_target = 0; code_target < CODES; code_target++) begin
            target = code_target;
            earlier_failures = failures;

            hold_reset("first search");
            search("first search", HOLD_CYCLES, reference_cycle);

            // Cut after this many clock edges from release: reset synchroniser,
            // first trial, auto-zero and compare of bit 4, integration of bit 3,
            // compares of bits 2, 1 and 0
            cut_and_restart(1, reference_cycle);
            cut_and_restart(3, reference_cycle);
            cut_and_restart(8, reference_cycle);
            cut_and_restart(13, reference_cycle);
            cut_and_restart(20, reference_cycle);
            cut_and_restart(35, reference_cycle);
            cut_and_restart(46, reference_cycle);
            cut_and_restart(57, reference_cycle);

            $display("hortune_sar_tb: target %0d, done after %0d cycles, %0d failures",
                     target, reference_cycle, failures - earlier_failures);
        end

        $display("hortune_sar_tb: %0d targets, %0d searches, %0d failures", CODES, searches, failures);
        $finish;
    end

endmodule
