`timescale 1ps / 1fs

module model_short_pad #(parameter int LINES = 8, parameter int BITS = 7) ();

  localparam int UI = 125;
  localparam int PATTERNS = 1 << BITS;
  localparam int VOLTS = 231;
  localparam int POINTS = UI + 1;
  // line current and far-end ages integrated step by step, older ones carried by the tail terms
  localparam int RECENT = 450;
  // the line current's taps as Lane.integrated keeps them
  localparam int TAPS = 4095;
  localparam int SETTLE = 10 * UI;
  localparam int TAIL = TAPS + SETTLE;
  localparam int COARSE = 5;
  localparam int TAIL_POINTS = TAIL / COARSE + 2;
  // a lone rise held for one settling span and a UI, then a lone fall
  localparam int LONE = 2 * (SETTLE / UI) + 4;
  localparam int STREAM = PATTERNS + BITS - 1;
  localparam int GRID = STREAM * UI + 2 * UI;
  localparam int SLOTS = 64;
  localparam int MEMORY = TAIL / UI + 2;
  localparam real PAD_FARAD = 200e-15;
  // time constant of the pad node, through which the tail current's effect is carried
  localparam real POLE_PS = 115.0;

  bit built = 0;
  logic [5:0] built_up = '0, built_down = '0;
  integer offset;

  // summed bank currents at the codes, on the I-V table's voltages
  real up_sum [VOLTS];
  real down_sum [VOLTS];
  real conductance;

  // integration workspace
  logic seen [PATTERNS];
  logic stream [GRID / UI + 1];
  real near [GRID];
  real change [GRID];
  real far [GRID];
  integer segment;
  // the line's current and far-pad shortfall at each age under RECENT ps
  real current_kernel [RECENT];
  real far_kernel [RECENT];

  // lone rise and fall: far-pad residual after each, and the old current and far tail a unit of change leaves
  real rise_residual [SETTLE];
  real fall_residual [SETTLE];
  real tail_current [TAIL_POINTS];
  real tail_far [TAIL_POINTS];

  // per pattern and point of the UI: far pad, the gain from tail current to far pad, and its one-pole weights
  real pattern_far [PATTERNS * POINTS];
  real pattern_gain [PATTERNS * POINTS];
  real pole_early [PATTERNS * POINTS];
  real pole_late [PATTERNS * POINTS];
  real pole_step;
  real pole_decay [POINTS + 1];

  // bits each line sent, a slot a UI, and each line's transitions, the first after a quiet spell marked
  integer newest = -1;
  real slot_ps [SLOTS];
  logic sent [LINES * SLOTS];
  integer changes [LINES];
  integer change_slot [LINES * SLOTS];
  logic change_rise [LINES * SLOTS];
  integer quiet_until [LINES];

  // one-pole state of each line before a slot, and the tail current at that slot's start
  integer pole_slot [LINES];
  real pole_value [LINES];
  real pole_current [LINES];

  initial
    for (int line = 0; line < LINES; line++) begin
      pole_slot[line] = -1;
      changes[line] = 0;
      quiet_until[line] = 0;
    end

  function automatic real line_current(input integer age);
    if (age >= TAPS) return 0.0;
    return tables.line_current[age + 1];
  endfunction

  function automatic real line_far(input integer age);
    if (age + 1 >= tables.STEPS) return tables.line_far[tables.STEPS - 1];
    return tables.line_far[age + 1];
  endfunction

  // drive weight at grid point n: the bits before the latest ramp, and that ramp over the measured edge
  function automatic real weight(input integer n, input integer bits);
    integer k;
    real position, held;
    k = $floor((n - tables.launch_ps + tables.edge_ps / 2) / UI);
    if (k < 0) return 0.0;
    if (k >= bits) k = bits - 1;
    held = k > 0 ? stream[k - 1] : 0.0;
    position = (n - (k * UI + tables.launch_ps) + tables.edge_ps / 2) / tables.edge_ps;
    if (position < 0.0) position = 0.0;
    if (position > 1.0) position = 1.0;
    return held + (real'(stream[k]) - held) * position;
  endfunction

  function automatic real residual(input integer k, input real previous, input real history,
                                   input real drive);
    return conductance * (tables.pad_volts[k] - previous) + history
           - (drive * up_sum[k] + (1.0 - drive) * down_sum[k]);
  endfunction

  // pad voltage of one step, by the I-V table's monotonic residual
  function automatic real next_volts(input real previous, input real history, input real drive);
    real low, high;
    if (segment < 1) segment = 1;
    if (segment > VOLTS - 1) segment = VOLTS - 1;
    while (segment > 1 && residual(segment - 1, previous, history, drive) >= 0.0) segment--;
    while (segment < VOLTS - 1 && residual(segment, previous, history, drive) < 0.0) segment++;
    low = residual(segment - 1, previous, history, drive);
    high = residual(segment, previous, history, drive);
    return tables.pad_volts[segment - 1]
           + (tables.pad_volts[segment] - tables.pad_volts[segment - 1]) * low / (low - high);
  endfunction

  // the pad node on the 1 ps grid with the line's current and far response over RECENT ps
  // Both sums run in one loop, four ages a pass, since this loop is nearly all of the build's time in Icarus.
  function automatic void integrate(input integer bits);
    real history, carried, value;
    integer n, m, a, last;
    segment = 1;
    near[0] = 0.0;
    change[0] = 0.0;
    far[0] = 0.0;
    for (n = 1; n < bits * UI + 2 * UI; n++) begin
      history = 0.0;
      carried = 0.0;
      last = n < RECENT ? n - 1 : RECENT - 1;
      m = n - 1;
      for (a = 1; a + 3 <= last; a += 4) begin
        value = change[m];
        history += value * current_kernel[a];
        carried += value * far_kernel[a];
        value = change[m - 1];
        history += value * current_kernel[a + 1];
        carried += value * far_kernel[a + 1];
        value = change[m - 2];
        history += value * current_kernel[a + 2];
        carried += value * far_kernel[a + 2];
        value = change[m - 3];
        history += value * current_kernel[a + 3];
        carried += value * far_kernel[a + 3];
        m -= 4;
      end
      for (; a <= last; a++) begin
        history += change[m] * current_kernel[a];
        carried += change[m] * far_kernel[a];
        m--;
      end
      near[n] = next_volts(near[n - 1], history, weight(n, bits));
      change[n] = near[n] - near[n - 1];
      far[n] = near[n] - carried - change[n] * far_kernel[0];
    end
  endfunction

  integer gain_segment = 1;

  function automatic real node_gain(input integer n, input real drive);
    integer k;
    real slope;
    k = gain_segment;
    while (k > 1 && tables.pad_volts[k - 1] >= near[n]) k--;
    while (k < VOLTS - 1 && tables.pad_volts[k] < near[n]) k++;
    gain_segment = k;
    slope = -(drive * (up_sum[k] - up_sum[k - 1]) + (1.0 - drive) * (down_sum[k] - down_sum[k - 1]))
            / (tables.pad_volts[k] - tables.pad_volts[k - 1]);
    return -1.0 / (slope + tables.line_current[RECENT]);
  endfunction

  // far residual at slot start g_ps + x of the transitions of bits up to last, within the stream
  function automatic real stream_residual(input integer last, input integer g_ps, input integer x);
    real total;
    integer age;
    total = 0.0;
    for (int i = last - SETTLE / UI - 2 < 0 ? 0 : last - SETTLE / UI - 2; i <= last; i++)
      if (stream[i] != (i > 0 ? stream[i - 1] : 1'b0)) begin
        age = g_ps + x - (i * UI + offset);
        if (age >= 0 && age < SETTLE) total += stream[i] ? rise_residual[age] : fall_residual[age];
      end
    return total;
  endfunction

  function automatic void build(input logic [5:0] up_code, input logic [5:0] down_code);
    real farad, high, low, sum;
    integer g, pattern, age, lone_up, lone_down;
    offset = launch_grid();
    for (int k = 0; k < VOLTS; k++) begin
      up_sum[k] = 0.0;
      down_sum[k] = 0.0;
      for (int leg = 0; leg < 6; leg++) begin
        if (up_code[leg]) up_sum[k] += tables.up_current[leg * VOLTS + k];
        if (down_code[leg]) down_sum[k] += tables.down_current[leg * VOLTS + k];
      end
    end
    farad = PAD_FARAD + 1e-15 * (tables.pad_off_ff + (tables.pad_selected_ff - tables.pad_off_ff)
                                 * (up_code + down_code) / 2.0 / 63.0);
    conductance = farad / 1e-12 + tables.line_current[1];
    for (int a = 0; a < RECENT; a++) begin
      current_kernel[a] = tables.line_current[a + 1];
      far_kernel[a] = 1.0 - tables.line_far[a + 1];
    end

    // lone rise and fall
    for (int k = 0; k < LONE; k++) stream[k] = k >= 2 && k < 3 + SETTLE / UI;
    integrate(LONE);
    lone_up = 2 * UI + offset;
    lone_down = (3 + SETTLE / UI) * UI + offset;
    high = far[lone_down - UI / 2];
    low = far[LONE * UI + 2 * UI - 1];
    for (int a = 0; a < SETTLE; a++) begin
      rise_residual[a] = far[lone_up + a] - high;
      fall_residual[a] = far[lone_down + a] - low;
    end
    // Past RECENT the line's responses change slowly, so a unit rise's changes are taken in blocks of COARSE ps.
    for (int p = 0; p < TAIL_POINTS; p++) begin
      tail_current[p] = 0.0;
      tail_far[p] = 0.0;
    end
    for (int s = 0; s < SETTLE; s += COARSE) begin
      sum = 0.0;
      for (int u = 0; u < COARSE; u++) sum += change[lone_up + s + u];
      for (int p = 0; p < TAIL_POINTS; p++) begin
        age = p * COARSE - s - COARSE / 2;
        if (age >= RECENT) begin
          tail_current[p] += sum * line_current(age);
          tail_far[p] += sum * (line_far(age) - 1.0);
        end
      end
    end

    // every pattern of BITS bits once: a de Bruijn stream from zeros, a one taken wherever its window is new
    for (int p = 0; p < PATTERNS; p++) seen[p] = 1'b0;
    pattern = 0;
    seen[0] = 1'b1;
    for (int k = 0; k < STREAM; k++)
      if (k < BITS) stream[k] = 1'b0;
      else begin
        stream[k] = !seen[((pattern << 1) | 1) % PATTERNS];
        pattern = ((pattern << 1) | stream[k]) % PATTERNS;
        seen[pattern] = 1'b1;
      end
    integrate(STREAM);
    for (int p = 0; p < PATTERNS; p++) pattern_gain[p * POINTS] = 0.0;
    for (int k = BITS - 1; k < STREAM; k++) begin
      pattern = 0;
      for (int i = 0; i < BITS; i++) pattern = pattern | (stream[k - i] << i);
      if (pattern_gain[pattern * POINTS] != 0.0) continue;
      g = k * UI + offset;
      for (int x = 0; x < POINTS; x++) begin
        pattern_far[pattern * POINTS + x] = far[g + x] - stream_residual(k - BITS + 1, g, x);
        pattern_gain[pattern * POINTS + x] = node_gain(g + x, weight(g + x, STREAM));
      end
    end
    for (int p = 0; p < PATTERNS; p++)
      if (pattern_gain[p * POINTS] == 0.0) begin
        $display("model_short_pad: pattern %0d missing from the stream", p);
        $fatal(1);
      end
    pole_step = 1.0 / (1.0 + POLE_PS);
    pole_decay[0] = 1.0;
    for (int x = 1; x <= POINTS; x++) pole_decay[x] = pole_decay[x - 1] * (1.0 - pole_step);
    for (int p = 0; p < PATTERNS; p++) begin
      high = 0.0;
      low = 0.0;
      for (int x = 0; x < POINTS; x++) begin
        high = high * (1.0 - pole_step) + pole_step * pattern_gain[p * POINTS + x] * (1.0 - real'(x) / UI);
        low = low * (1.0 - pole_step) + pole_step * pattern_gain[p * POINTS + x] * real'(x) / UI;
        pole_early[p * POINTS + x] = high;
        pole_late[p * POINTS + x] = low;
      end
    end
    built = 1;
    built_up = up_code;
    built_down = down_code;
    for (int line = 0; line < LINES; line++) pole_slot[line] = -1;
  endfunction

  // bits each line sent, a slot a UI, and its transitions
  function automatic void record(input real now_ps, input logic [LINES-1:0] data);
    integer at;
    offset = launch_grid();
    newest = newest + 1;
    slot_ps[newest % SLOTS] = now_ps;
    for (int line = 0; line < LINES; line++) begin
      if (data[line] != (newest > 0 ? sent[line * SLOTS + (newest - 1) % SLOTS] : 1'b0)) begin
        if (changes[line] == 0 || newest - change_slot[line * SLOTS + (changes[line] - 1) % SLOTS] > MEMORY)
          quiet_until[line] = newest;
        at = line * SLOTS + changes[line] % SLOTS;
        change_slot[at] = newest;
        change_rise[at] = data[line];
        changes[line] = changes[line] + 1;
      end
      sent[line * SLOTS + newest % SLOTS] = data[line];
    end
  endfunction

  function automatic logic bit_of(input integer line, input integer slot);
    if (slot < 0 || slot < newest - SLOTS + 1) return 1'b0;
    return sent[line * SLOTS + slot % SLOTS];
  endfunction

  // the 1 ps grid point at or before the start of each bit's edge, where its slot opens
  function automatic integer launch_grid;
    return $floor(tables.launch_ps - tables.edge_ps / 2);
  endfunction

  function automatic real grid_ps(input integer slot);
    return slot_ps[newest % SLOTS] + (slot - newest) * UI + offset;
  endfunction

  function automatic integer pattern_of(input integer line, input integer slot);
    integer pattern;
    pattern = 0;
    for (int i = 0; i < BITS; i++) pattern = pattern | (bit_of(line, slot - i) << i);
    return pattern;
  endfunction

  function automatic real coarse(input real age, input bit far_end);
    real position;
    integer point;
    position = age / COARSE;
    point = $floor(position);
    position -= point;
    if (far_end) return tail_far[point] + (tail_far[point + 1] - tail_far[point]) * position;
    return tail_current[point] + (tail_current[point + 1] - tail_current[point]) * position;
  endfunction

  // old line current at slot start + x, or the far pad's share of the line's slow far-end response
  function automatic real tail(input integer line, input integer slot, input real x, input bit far_end);
    real total, age;
    integer at;
    total = 0.0;
    for (int k = changes[line] - 1; k >= 0 && k > changes[line] - 1 - SLOTS; k--) begin
      at = line * SLOTS + k % SLOTS;
      age = (slot - change_slot[at]) * UI + x;
      if (age >= TAIL) break;
      if (age >= RECENT) total += change_rise[at] ? coarse(age, far_end) : -coarse(age, far_end);
    end
    return total;
  endfunction

  // one-pole state just before a slot, carried forward from the last slot known
  function automatic real pole_before(input integer line, input integer slot);
    integer start, pattern;
    real late;
    start = slot - MEMORY;
    if (changes[line] == 0 || quiet_until[line] > slot) return 0.0;
    if (pole_slot[line] >= start && pole_slot[line] <= slot) start = pole_slot[line];
    else begin
      if (quiet_until[line] > start) start = quiet_until[line];
      pole_value[line] = 0.0;
      pole_current[line] = tail(line, start, 0.0, 0);
    end
    for (int s = start; s < slot; s++) begin
      pattern = pattern_of(line, s);
      late = tail(line, s, UI, 0);
      pole_value[line] = pole_decay[UI] * pole_value[line] + pole_current[line] * pole_early[pattern * POINTS + UI - 1]
                         + late * pole_late[pattern * POINTS + UI - 1];
      pole_current[line] = late;
    end
    pole_slot[line] = slot;
    return pole_value[line];
  endfunction

  // far-pad voltage of a line at at_ps
  function automatic real voltage(input integer line, input real at_ps, input logic [5:0] up_code,
                                  input logic [5:0] down_code);
    integer slot, pattern, x, at, age, point;
    real held, early, late, position, first, second;
    if (!built || up_code !== built_up || down_code !== built_down) build(up_code, down_code);
    if (newest < 0) return 0.0;
    slot = newest;
    while (slot > 0 && grid_ps(slot) > at_ps) slot--;
    position = at_ps - grid_ps(slot);
    if (position < 0.0) return 0.0;
    x = $floor(position);
    if (x > UI - 1) x = UI - 1;
    position -= x;
    pattern = pattern_of(line, slot);
    held = pole_before(line, slot);
    early = pole_current[line];
    late = tail(line, slot, UI, 0);
    point = pattern * POINTS + x;
    first = pattern_far[point] + pole_decay[x + 1] * held + early * pole_early[point] + late * pole_late[point];
    second = pattern_far[point + 1] + pole_decay[x + 2] * held + early * pole_early[point + 1]
             + late * pole_late[point + 1];
    // residuals of the transitions before the pattern's own
    for (int k = changes[line] - 1; k >= 0 && k > changes[line] - 1 - SLOTS; k--) begin
      at = line * SLOTS + k % SLOTS;
      age = (slot - change_slot[at]) * UI + x;
      if (age + 1 >= SETTLE) break;
      if (change_slot[at] <= slot - BITS + 1) begin
        first += change_rise[at] ? rise_residual[age] : fall_residual[age];
        second += change_rise[at] ? rise_residual[age + 1] : fall_residual[age + 1];
      end
    end
    return first + (second - first) * position + tail(line, slot, x + position, 1);
  endfunction

endmodule
