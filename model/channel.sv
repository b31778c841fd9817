`timescale 1ps / 1fs

module model_channel #(parameter int LINES = 8, parameter int DEPTH = 64) ();

  real launched [LINES * DEPTH];
  real amplitude [LINES * DEPTH];
  integer newest [LINES];
  real settled [LINES];

  initial
    for (int line = 0; line < LINES; line++) begin
      newest[line] = -1;
      settled[line] = 0.0;
    end

  // A transition older than the step table holds the table's last value, so
  // the oldest one is folded into the settled level when the memory is full.
  task automatic add(input integer line, input real at_ps, input real change, input bit short_profile,
                     input integer column);
    integer slot;
    if (change == 0.0) return;
    newest[line] = newest[line] + 1;
    slot = line * DEPTH + newest[line] % DEPTH;
    if (newest[line] >= DEPTH)
      settled[line] += amplitude[slot] * tables.step(short_profile, column, tables.STEPS);
    launched[slot] = at_ps;
    amplitude[slot] = change;
  endtask

  function automatic real voltage(input integer line, input real at_ps, input bit short_profile,
                                  input integer column);
    real total;
    integer oldest, slot;
    total = settled[line];
    oldest = newest[line] - DEPTH + 1;
    if (oldest < 0) oldest = 0;
    for (int n = oldest; n <= newest[line]; n++) begin
      slot = line * DEPTH + n % DEPTH;
      total += amplitude[slot] * tables.step(short_profile, column, at_ps - launched[slot]);
    end
    return total;
  endfunction

endmodule
