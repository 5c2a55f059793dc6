`timescale 1ns / 1ps

module tb_wake_sequencer;

    localparam real HALF_PERIOD = 2.0;

    logic clk_pin = 1'b0;
    logic pd;
    logic clk;
    logic track_enable, well_enable, bottom_release, ready;

    int passed = 0;
    int failed = 0;

    // The pin gate of the channel stops the clock in power-down.
    assign clk = clk_pin & ~pd;

    always #(HALF_PERIOD) clk_pin = ~clk_pin;

    wake_sequencer dut (
        .clk(clk),
        .pd(pd),
        .track_enable(track_enable),
        .well_enable(well_enable),
        .bottom_release(bottom_release),
        .ready(ready)
    );

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s (track_enable %b well_enable %b bottom_release %b ready %b)",
                     $time, what, track_enable, well_enable, bottom_release, ready);
        end
    endtask

    logic [3:0] outputs;
    assign outputs = {track_enable, well_enable, bottom_release, ready};

    task automatic check_asleep(input string when);
        check(!$isunknown(outputs), {"outputs known ", when});
        check(outputs === 4'b0000, {"all low ", when});
    endtask

    // Steps the outputs through each rising edge after pd falls, up to the given edge.
    task automatic check_wake(input int last_edge, input string name);
        bit expected_track, expected_well, expected_ready;
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk_pin);
            #(HALF_PERIOD / 4);
            expected_track = edge_count >= 16;
            expected_well  = edge_count >= 32;
            expected_ready = edge_count >= 72;
            check(!$isunknown(outputs), $sformatf("%s: outputs known at edge %0d", name, edge_count));
            check(track_enable === expected_track, $sformatf("%s: track_enable at edge %0d", name, edge_count));
            check(well_enable === expected_well, $sformatf("%s: well_enable at edge %0d", name, edge_count));
            check(bottom_release === expected_ready, $sformatf("%s: bottom_release at edge %0d", name, edge_count));
            check(ready === expected_ready, $sformatf("%s: ready at edge %0d", name, edge_count));

            // Outputs must hold through the falling edge.
            @(negedge clk_pin);
            #(HALF_PERIOD / 4);
            check(outputs === {expected_track, expected_well, expected_ready, expected_ready},
                  $sformatf("%s: outputs held after edge %0d", name, edge_count));
        end
    endtask

    // Raises pd between edges and checks that the outputs fall before the next edge.
    task automatic enter_powerdown(input string name);
        @(negedge clk_pin);
        #(HALF_PERIOD / 3);
        pd = 1'b1;
        #(HALF_PERIOD / 10);
        check_asleep({"at pd entry, ", name});
        repeat (5) @(posedge clk_pin);
        check_asleep({"asleep, ", name});
    endtask

    // Releases pd away from both clock edges.
    task automatic release_powerdown();
        @(negedge clk_pin);
        #(HALF_PERIOD / 2);
        pd = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        #(HALF_PERIOD / 2);
        pd = 1'b1;
        #(HALF_PERIOD * 3.3);
        $display("reset_unknowns = %0d", $countbits(outputs, 'x, 'z));
        check_asleep("after power-up with pd high");

        release_powerdown();
        check_wake(100, "first wake");
        enter_powerdown("after ready");

        release_powerdown();
        check_wake(40, "interrupted wake");
        enter_powerdown("during the well step");

        release_powerdown();
        check_wake(80, "wake after interruption");
        enter_powerdown("at the end");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "wake_sequencer testbench failed");
        $finish;
    end

endmodule
