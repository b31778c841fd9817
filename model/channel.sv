`timescale 1ps / 1fs

module model_channel #(parameter int LINES = 8, parameter int DEPTH = 64) ();

  real launched [LINES * DEPTH];
  real amplitude [LINES * DEPTH];
  integer newest [LINES];
  real settled [LINES];

  // running sum of the settled level and the transitions before known, each at the step table's last value
  real prefix [LINES];
  integer known [LINES];
  real prefix_latest [LINES];
  bit prefix_profile [LINES];
  integer prefix_column [LINES];
  bit ordered [LINES];

  initial
    clear();

  task automatic clear();
    for (int line = 0; line < LINES; line++) begin
      newest[line] = -1;
      settled[line] = 0.0;
      known[line] = 0;
      prefix[line] = 0.0;
      prefix_latest[line] = -1.0e30;
      prefix_profile[line] = 0;
      prefix_column[line] = -1;
      ordered[line] = 1;
    end
  endtask

  // A transition older than the step table holds the table's last value, so
  // the oldest one is folded into the settled level when the memory is full.
  task automatic add(input integer line, input real at_ps, input real change, input bit short_profile,
                     input integer column);
    integer slot;
    if (change == 0.0) return;
    if (newest[line] >= 0 && at_ps < launched[line * DEPTH + newest[line] % DEPTH])
      ordered[line] = 0;
    newest[line] = newest[line] + 1;
    slot = line * DEPTH + newest[line] % DEPTH;
    if (newest[line] >= DEPTH)
      settled[line] += amplitude[slot] * tables.step(short_profile, column, tables.STEPS);
    launched[slot] = at_ps;
    amplitude[slot] = change;
  endtask

  // The sum runs in the order of the transitions, so the settled ones are kept
  // as a running prefix that gives the same sum to the last bit. A transition
  // still ahead of at_ps adds nothing and is passed over, and so are all after
  // it while the line's transitions are in time order. The step table is read
  // here as tables.step reads it.
  function automatic real voltage(input integer line, input real at_ps, input bit short_profile,
                                  input integer column);
    real total, last, t_ps, position;
    integer oldest, first, slot, low;
    oldest = newest[line] - DEPTH + 1;
    if (oldest < 0) oldest = 0;
    if (known[line] < oldest || prefix_profile[line] != short_profile || prefix_column[line] != column) begin
      known[line] = oldest;
      prefix[line] = settled[line];
      prefix_latest[line] = -1.0e30;
      prefix_profile[line] = short_profile;
      prefix_column[line] = column;
    end
    if (at_ps - prefix_latest[line] >= tables.STEPS - 1) begin
      last = tables.step(short_profile, column, tables.STEPS);
      while (known[line] <= newest[line]) begin
        slot = line * DEPTH + known[line] % DEPTH;
        if (at_ps - launched[slot] < tables.STEPS - 1) break;
        prefix[line] += amplitude[slot] * last;
        if (launched[slot] > prefix_latest[line]) prefix_latest[line] = launched[slot];
        known[line] = known[line] + 1;
      end
      total = prefix[line];
      first = known[line];
    end else begin
      total = settled[line];
      first = oldest;
    end
    for (int n = first; n <= newest[line]; n++) begin
      slot = line * DEPTH + n % DEPTH;
      t_ps = at_ps - launched[slot];
      if (t_ps <= 0.0) begin
        if (ordered[line]) break;
      end else if (t_ps >= tables.STEPS - 1) begin
        total += amplitude[slot] * tables.step(short_profile, column, t_ps);
      end else begin
        low = int'(t_ps);
        if (real'(low) > t_ps) low = low - 1;
        position = t_ps - low;
        low = column * tables.STEPS + low;
        if (short_profile)
          total += amplitude[slot] * (tables.short_step[low] + (tables.short_step[low + 1] - tables.short_step[low]) * position);
        else
          total += amplitude[slot] * (tables.long_step[low] + (tables.long_step[low + 1] - tables.long_step[low]) * position);
      end
    end
    return total;
  endfunction

endmodule
