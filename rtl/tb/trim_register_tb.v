`timescale 1ns / 1ps
`default_nettype none

module trim_register_tb;

    reg        clk = 1'b0;
    reg        sdi = 1'b0;
    reg        load = 1'b0;
    reg        rst_n = 1'b1;
    wire [3:0] trim;
    wire       sdo;

    trim_register dut (
        .clk(clk),
        .sdi(sdi),
        .load(load),
        .rst_n(rst_n),
        .trim(trim),
        .sdo(sdo)
    );

    integer checks = 0;
    integer failures = 0;
    reg [8*80-1:0] name;
    reg [8*120-1:0] line;

    task report(input passed);
        begin
            checks = checks + 1;
            if (passed) begin
                $display("ok   %0s", line);
            end else begin
                failures = failures + 1;
                $display("FAIL %0s", line);
            end
        end
    endtask

    task check_trim(input [3:0] expected);
        begin
            $sformat(line, "%0s: trim %b, expected %b", name, trim, expected);
            report(trim === expected);
        end
    endtask

    task check_sdo(input expected);
        begin
            $sformat(line, "%0s: sdo %b, expected %b", name, sdo, expected);
            report(sdo === expected);
        end
    endtask

    // clock period 20 ns, sdi set 10 ns ahead of the rising edge
    task shift_bit(input value);
        begin
            sdi = value;
            #10 clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    endtask

    task shift_code(input [3:0] bits);
        integer index;
        begin
            for (index = 3; index >= 0; index = index - 1)
                shift_bit(bits[index]);
        end
    endtask

    // called half a period after the fourth edge
    task strobe;
        begin
            load = 1'b1;
            #5 load = 1'b0;
            #5;
        end
    endtask

    task reset;
        begin
            #5 rst_n = 1'b0;
            #5 rst_n = 1'b1;
            #10;
        end
    endtask

    reg [8*512-1:0] sequence_path;
    reg [8*512-1:0] codes_path;
    integer sequence_file;
    integer codes_file;
    reg [8*128-1:0] text;
    reg [8*128-1:0] word;
    integer fields;
    integer line_number;
    integer steps;
    integer strobes;
    reg [3:0] bits;
    reg strobed;
    reg [3:0] held;
    reg garbled;
    integer code;
    integer edge_count;
    reg [3:0] burst;

    initial begin
        // reset
        reset;
        name = "reset";
        check_trim(4'b1000);
        check_sdo(1'b0);

        // every code, checked before and after the strobe
        held = trim;
        for (code = 0; code < 16; code = code + 1) begin
            shift_code(code[3:0]);
            $sformat(name, "code %0d before strobe", code);
            check_trim(held);
            strobe;
            $sformat(name, "code %0d after strobe", code);
            check_trim(code[3:0]);
            held = trim;
        end

        // shift without strobe, then the shifted bits out of sdo
        burst = 4'b0110;
        shift_code(burst);
        $sformat(name, "%b shifted without strobe", burst);
        check_trim(held);
        $sformat(name, "%b shifted, edge 4", burst);
        check_sdo(burst[3]);
        for (edge_count = 5; edge_count <= 7; edge_count = edge_count + 1) begin
            shift_bit(1'b0);
            $sformat(name, "%b shifted, edge %0d", burst, edge_count);
            check_sdo(burst[7 - edge_count]);
        end
        $sformat(name, "%b shifted, edge 7", burst);
        check_trim(held);

        // reset with two bits of a code shifted in
        shift_code(4'b1110);
        strobe;
        shift_bit(1'b1);
        shift_bit(1'b1);
        name = "two bits after code 14";
        check_sdo(1'b1);
        #5 rst_n = 1'b0;
        #1;
        name = "reset in a shift";
        check_trim(4'b1000);
        check_sdo(1'b0);
        #4 rst_n = 1'b1;
        #10;
        strobe;
        name = "strobe after the reset";
        check_trim(4'b0000);

        // fixed sequence, codes written after each strobe
        reset;
        if (!$value$plusargs("sequence=%s", sequence_path))
            sequence_path = "";
        if (!$value$plusargs("codes=%s", codes_path))
            codes_path = "";
        sequence_file = sequence_path == "" ? 0 : $fopen(sequence_path, "r");
        codes_file = codes_path == "" ? 0 : $fopen(codes_path, "w");

        if (codes_path == "")
            line = "no +codes=PATH given";
        else
            $sformat(line, "codes file %0s opened", codes_path);
        report(codes_file != 0);

        // one step a line: four bits, MSB first, then 1 for a strobe or 0 for none
        steps = 0;
        strobes = 0;
        line_number = 0;
        garbled = 1'b0;
        held = trim;
        while (sequence_file != 0 && !garbled && $fgets(text, sequence_file) != 0) begin
            line_number = line_number + 1;
            fields = $sscanf(text, "%1b%1b%1b%1b %1b %s", bits[3], bits[2], bits[1], bits[0], strobed, word);
            if (fields == 5 && ^{bits, strobed} !== 1'bx) begin
                steps = steps + 1;
                shift_code(bits);
                if (strobed) begin
                    strobe;
                    strobes = strobes + 1;
                    $sformat(name, "sequence step %0d, %b with strobe", steps, bits);
                    check_trim(bits);
                    if (codes_file != 0)
                        $fdisplay(codes_file, "%b", trim);
                    held = trim;
                end else begin
                    $sformat(name, "sequence step %0d, %b without strobe", steps, bits);
                    check_trim(held);
                end
            end else if ($sscanf(text, "%s", word) == 1) begin
                garbled = 1'b1;
            end
        end
        if (codes_file != 0)
            $fclose(codes_file);

        if (sequence_path == "")
            line = "no +sequence=PATH given";
        else if (sequence_file == 0)
            $sformat(line, "sequence file %0s opened", sequence_path);
        else if (garbled)
            $sformat(line, "sequence file %0s: line %0d does not parse", sequence_path, line_number);
        else
            $sformat(line, "sequence file %0s: %0d steps, %0d with a strobe", sequence_path, steps, strobes);
        report(sequence_file != 0 && !garbled && strobes > 0);
        if (sequence_file != 0)
            $fclose(sequence_file);

        if (failures == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d of %0d checks", failures, checks);
        $finish(0);
    end

endmodule

`default_nettype wire
