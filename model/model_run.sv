// Runs the kobsar model on a file of inputs and writes one code per input.

`timescale 1ns / 1ps

module model_run;

  real        vin = 0.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic [3:0] test_code = 4'd0;
  logic [9:0] dout;
  logic       dvalid;

  kobsar_model converter (.*);

  always #5 clk = !clk;

  // INPUTS
  string input_file;
  string code_file;
  real   inputs [$];

  task automatic read_inputs;
    int    file;
    int    line_number = 0;
    string line, rest;
    real   value;

    file = $fopen(input_file, "r");
    if (file == 0) $fatal(1, "model_run: cannot open %s", input_file);
    while ($fgets(line, file) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", rest) != 1) continue;
      if ($sscanf(line, "%f%s", value, rest) != 1)
        $fatal(1, "model_run: %s line %0d is not one number: %s", input_file, line_number, line);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "model_run: %s holds no input", input_file);
  endtask

  // CODES
  // dvalid marks the code of each sample one frame after it was taken, and is held low
  // for the first frame after reset, so the codes arrive in input order.
  int codes [$];

  always @(negedge clk)
    if (dvalid === 1'b1) begin
      if ($isunknown(dout)) $fatal(1, "model_run: unknown code at %0t ns", $realtime);
      codes.push_back(dout);
    end

  task automatic write_codes;
    int file;
    file = $fopen(code_file, "w");
    if (file == 0) $fatal(1, "model_run: cannot write %s", code_file);
    foreach (codes[n]) $fdisplay(file, "%0d", codes[n]);
    $fclose(file);
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("inputs=%s", input_file)) $fatal(1, "model_run: +inputs=FILE is missing");
    if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "model_run: +codes=FILE is missing");
    read_inputs();

    // The second rising edge after the release starts cycle 0 of the first frame.
    vin = inputs[0];
    #22 rst_n = 1'b1;
    converter.analog.report();
    repeat (2) @(posedge clk);

    // Each input is applied at the falling edge of cycle 0, where stage 1 starts
    // tracking, and held to the sampling edge of cycle 7.
    for (int n = 0; n <= inputs.size(); n++) begin
      @(negedge clk);
      if (n < inputs.size()) vin = inputs[n];
      repeat (20) @(posedge clk);
    end

    if (codes.size() != inputs.size())
      $fatal(1, "model_run: %0d codes for %0d inputs", codes.size(), inputs.size());
    write_codes();
    $display("model_run: %0d codes written to %s", codes.size(), code_file);
    $finish;
  end

endmodule
