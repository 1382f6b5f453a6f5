`timescale 1ns / 1ps

module trimreg_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 20000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] fuse = 5'd0;
    logic       test_en = 1'b0;
    logic       serial_data = 1'b0;
    logic       load = 1'b0;
    logic [4:0] trim;

    integer seed = 1;
    integer checks = 0;
    integer failures = 0;

    bedsha_trimreg dut (
        .clk(clk), .rst_n(rst_n), .fuse(fuse), .test_en(test_en), .serial_data(serial_data), .load(load),
        .trim(trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model, cycle by cycle from the documented behaviour
    integer edges_released = 0;
    integer expected = 16;
    bit     received[$];

    function automatic integer received_word();
        integer word = 0;
        foreach (received[i]) word = 2 * word + received[i];
        return word;
    endfunction

    always @(negedge rst_n) begin
        edges_released = 0;
        expected = 16;
        received.delete();
    end

    always @(posedge clk) begin
        if (rst_n) begin
            edges_released = edges_released + 1;
            if (edges_released == 3) begin
                expected = fuse;
            end else if (edges_released > 3 && test_en) begin
                if (load) begin
                    expected = received_word();
                end else begin
                    received.push_back(serial_data);
                    if (received.size() > 5) void'(received.pop_front());
                end
            end
        end
    end

    // comparison
    task automatic compare(input string where);
        checks = checks + 1;
        if (trim !== expected[4:0]) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): trim %b, model %b", $time, where, trim, expected[4:0]);
        end
    endtask

    always @(negedge clk) begin
        #1 compare("cycle");
    end

    // stimulus, changed a quarter period after the rising edge
    task automatic next_cycle();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic reset_with(input logic [4:0] code);
        rst_n = 1'b0;
        fuse = code;
        #1 compare("reset asserted");
        next_cycle();
        rst_n = 1'b1;
    endtask

    task automatic shift_word(input logic [4:0] word);
        test_en = 1'b1;
        load = 1'b0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            serial_data = word[bit_index];
            next_cycle();
        end
    endtask

    task automatic strobe();
        test_en = 1'b1;
        load = 1'b1;
        next_cycle();
        load = 1'b0;
        test_en = 1'b0;
    endtask

    task automatic idle(input int cycles);
        test_en = 1'b0;
        load = 1'b0;
        repeat (cycles) next_cycle();
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        next_cycle();

        // fuse code taken at every release
        for (int code = 0; code < 32; code++) begin
            reset_with(code[4:0]);
            idle(4);
        end

        // every serial word, loaded and held
        for (int code = 0; code < 32; code++) begin
            shift_word(code[4:0]);
            strobe();
            idle(3);
        end

        // strobe without test enable is ignored
        shift_word(5'b01010);
        test_en = 1'b0;
        load = 1'b1;
        next_cycle();
        idle(2);

        // six bits shifted keep the last five
        test_en = 1'b1;
        serial_data = 1'b1;
        next_cycle();
        shift_word(5'b00110);
        strobe();

        // reset brings the fuse code back over a serial word
        reset_with(5'd9);
        idle(4);

        // strobe on the first edge after the fuse code is taken
        reset_with(5'd27);
        next_cycle();
        next_cycle();
        strobe();
        idle(2);

        // reset asserted in the middle of a word
        shift_word(5'b11111);
        reset_with(5'd3);
        shift_word(5'b10001);
        strobe();
        idle(2);

        // random test inputs, fuse changes and resets at random points of the cycle
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            test_en = ($random(seed) & 7) != 0;
            serial_data = $random(seed);
            load = ($random(seed) & 7) == 0;
            if (($random(seed) & 63) == 0) fuse = $random(seed);
            if (($random(seed) & 255) == 0) begin
                #(1 + ($random(seed) & 3));
                rst_n = 1'b0;
                #1 compare("reset asserted");
                repeat (1 + ($random(seed) & 3)) next_cycle();
                rst_n = 1'b1;
            end
            next_cycle();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
