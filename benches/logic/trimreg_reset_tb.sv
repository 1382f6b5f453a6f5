`timescale 1ns / 1ps

module trimreg_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] fuse;
    logic       test_en;
    logic       serial_data;
    logic       load;
    logic [4:0] trim;

    logic       clock_running = 1'b0;
    integer     samples = 0;
    integer     unknown = 0;

    bedsha_trimreg dut (
        .clk(clk), .rst_n(rst_n), .fuse(fuse), .test_en(test_en), .serial_data(serial_data), .load(load),
        .trim(trim)
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    task automatic sample(input string where);
        samples = samples + 1;
        if ($isunknown(trim)) begin
            unknown = unknown + 1;
            $display("unknown output at %0t ns (%s): trim %b", $time, where, trim);
        end
    endtask

    // test pins left unknown while test_en is low, as an unused serial port may be
    initial begin
        test_en = 1'b0;
        serial_data = 1'bx;
        load = 1'bx;
        fuse = 5'd21;

        // reset with the clock stopped, as at power-up
        #5 rst_n = 1'b0;
        #1 sample("reset, clock stopped");

        clock_running = 1'b1;
        repeat (3) begin
            @(negedge clk) sample("reset, clock running");
        end

        // release, then every cycle of the synchroniser and after
        foreach (fuse[i]) begin
            fuse = 5'd1 << i;
            @(posedge clk) #(PERIOD / 4) rst_n = 1'b1;
            repeat (8) begin
                @(negedge clk) sample("after release");
            end
            #(PERIOD / 8) rst_n = 1'b0;
            #1 sample("reset asserted");
            @(negedge clk) sample("reset, clock running");
        end

        rst_n = 1'b1;
        repeat (8) begin
            @(negedge clk) sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
