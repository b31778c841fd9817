`timescale 1ps / 1fs

module short_pad_tb;
  localparam int UI = 125;

  model_tables tables ();
  model_short_pad #(.LINES(1)) pad ();

  logic [0:0] bits [1024];
  integer count = 0;
  integer up = 16, down = 16;

  // the bits' far-pad voltage at 25 instants of each UI, with the line idle before the first
  initial begin
    string name;
    integer fd, value;
    real at;
    void'($value$plusargs("bits=%s", name));
    void'($value$plusargs("up=%d", up));
    void'($value$plusargs("down=%d", down));
    fd = $fopen(name, "r");
    while ($fscanf(fd, "%d", value) == 1) begin
      bits[count] = value;
      count++;
    end
    $fclose(fd);
    wait (tables.loaded == 1);
    for (int k = 0; k < count; k++) begin
      pad.record(k * UI, bits[k]);
      if (k > 0)
        for (int x = 0; x < 25; x++) begin
          at = (k - 1) * UI + pad.launch_grid() + x * 5 + 0.37;
          $display("pad %0.3f %0.9f", at, pad.voltage(0, at, up, down));
        end
    end
    $finish;
  end

endmodule
