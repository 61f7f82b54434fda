`timescale 1ns/1fs
// rnm_ring_dac: real-number model of bamtune's DAC and ring with its level shifters (the dco level
// without the bias, which is taken as settled).
//
// Frequency against the codes, from a transistor tuning run at this corner and temperature (the
// model bench's own run, model/model_bench.py), read from the file named by +curve=FILE:
//   one line a band, "band f0_hz f255_hz": the ls0 frequency at fine 0 and at fine 255 of that
//   band (lines starting with '#' are comments). The coarse units add as the DAC's currents do:
//     band = 8*(u[0] + ... + u[6]) + cb,   f(band, fine) = f0 + (f255 - f0) * fine / 255
//   (the fine DAC is binary and linear in current; over the 1.6 bands of a fine range the chord of
//   a ring's f(I) departs from the curve by about 5e-5, far below a fine LSB's 6e-3 of the range).
//   A code whose band the file does not hold stops the run ($fatal): the model never invents a
//   frequency.
// Dynamics: a code change acts T_DAC after it reaches the DAC, and the frequency then moves to its
// new value as a first-order lag of time constant TAU (vring charging through the ring's load):
//   f(t) = f_t + (f_s - f_t) exp(-(t - t_c)/TAU)
//   theta(t) = theta_c + f_t (t - t_c) + (f_s - f_t) TAU (1 - exp(-(t - t_c)/TAU))
// theta is the phase in output cycles, integrated exactly; ls0 rises where theta is a whole number.
// Twelve phases with ideal spacing (the phases bench, ring and shifters under mismatch, is not
// built yet): ls[k] is high exactly when (theta - k/12) mod 1 < 1/2, so the outputs change at every
// twelfth of a cycle, ls[j] rising and ls[j+6] falling together.
// theta_at(t) gives the phase at a time t at or after the last code change (the benches read the
// output phase through it at the samplers' instant).
module rnm_ring_dac #(
  parameter real T_DAC = 0.10,        // ns: code register to DAC current (2 kohm driver, gate load)
  parameter real TAU   = 1.0,         // ns: settling time constant of vring after a code step
  parameter real THETA0 = 0.37,       // output cycles: the ring's phase at the start
  parameter real T_START = 0.001      // ns: the ring starts here, on the codes then in force
) (
  input      [6:0]  u,                // unary coarse units, 8 bands each
  input      [2:0]  cb,               // binary coarse units, 1, 2 and 4 bands
  input      [7:0]  fine,
  output reg [11:0] ls
);
  real f0_tab[0:63], f255_tab[0:63];
  reg  held[0:63];

  // the segment in force: from t_c (ns) with phase th_c (cycles), frequency f_s at t_c, aim f_t (GHz)
  real t_c, th_c, f_s, f_t;
  reg  pend = 1'b0;
  real t_pend;
  integer n_mark;                     // index of the last twelfth-cycle mark passed

  function automatic real f_code(input [6:0] uu, input [2:0] c, input [7:0] f);
    integer k, b;
    begin
      if ((^uu === 1'bx) || (^c === 1'bx) || (^f === 1'bx)) begin
        $display("rnm_ring_dac: error: unknown code bits at %0.3f ns", $realtime);
        $fatal(1);
      end
      b = c;
      for (k = 0; k < 7; k = k + 1) b = b + 8 * uu[k];
      if (b > 63 || !held[b]) begin
        $display("rnm_ring_dac: error: band %0d is not in the curve (code %0d at %0.3f ns)", b, 160 * b + f, $realtime);
        $fatal(1);
      end
      f_code = (f0_tab[b] + (f255_tab[b] - f0_tab[b]) * f / 255.0) * 1e-9;   // GHz = cycles/ns
    end
  endfunction

  // phase and frequency on the segment in force (t >= t_c)
  function automatic real seg_theta(input real t);
    if (f_s == f_t) seg_theta = th_c + f_t * (t - t_c);
    else seg_theta = th_c + f_t * (t - t_c) + (f_s - f_t) * TAU * (1.0 - $exp(-(t - t_c) / TAU));
  endfunction

  function automatic real seg_freq(input real t);
    if (f_s == f_t) seg_freq = f_t;
    else seg_freq = f_t + (f_s - f_t) * $exp(-(t - t_c) / TAU);
  endfunction

  // the phase at t (>= the last code change), counting a change that is due but not yet applied
  function automatic real theta_at(input real t);
    real th_p, f_p, f_n;
    begin
      if (pend && t > t_pend) begin
        th_p = seg_theta(t_pend); f_p = seg_freq(t_pend); f_n = f_code(u, cb, fine);
        theta_at = th_p + f_n * (t - t_pend) + (f_p - f_n) * TAU * (1.0 - $exp(-(t - t_pend) / TAU));
      end else
        theta_at = seg_theta(t);
    end
  endfunction

  // the time at which theta reaches mark (Newton from the linear guess; theta is monotonic)
  function automatic real time_of(input real mark);
    real t, dt;
    integer i;
    begin
      t = $realtime + (mark - seg_theta($realtime)) / seg_freq($realtime);
      for (i = (f_s == f_t) ? 20 : 0; i < 20; i = i + 1) begin
        dt = (mark - seg_theta(t)) / seg_freq(t);
        t = t + dt;
        if (dt < 1e-9 && dt > -1e-9) i = 20;
      end
      time_of = t;
    end
  endfunction

  // outputs after mark n (n/12 cycles): ls[k] high when ((n - k) mod 12) < 6. At n = 0 that is
  // ls[0] and ls[7..11] high; each later mark shifts the pattern up by one phase.
  function automatic [11:0] levels(input integer n);
    integer j;
    begin
      j = n % 12;
      if (j < 0) j = j + 12;
      levels = ({12'b111110000001, 12'b111110000001} << j) >> 12;
    end
  endfunction

  // read the curve
  initial begin : load
    integer fd, r, b, n;
    real fa, fb;
    string path, line;
    for (b = 0; b < 64; b = b + 1) held[b] = 1'b0;
    if (!$value$plusargs("curve=%s", path)) begin
      $display("rnm_ring_dac: error: no +curve=FILE");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("rnm_ring_dac: error: cannot open the curve %0s", path);
      $fatal(1);
    end
    n = 0;
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r > 0 && line.len() > 1 && line[0] != "#") begin
        r = $sscanf(line, "%d %f %f", b, fa, fb);
        if (r != 3 || b < 0 || b > 63 || !(fa > 0.0) || !(fb > fa)) begin
          $display("rnm_ring_dac: error: garbled curve line: %0s", line);
          $fatal(1);
        end
        if (held[b]) begin
          $display("rnm_ring_dac: error: band %0d twice in the curve", b);
          $fatal(1);
        end
        f0_tab[b] = fa; f255_tab[b] = fb; held[b] = 1'b1;
        n = n + 1;
      end
    end
    $fclose(fd);
    if (n < 2) begin
      $display("rnm_ring_dac: error: the curve holds %0d bands", n);
      $fatal(1);
    end
  end

  always @(u or cb or fine) begin
    t_pend = $realtime + T_DAC;
    pend = 1'b1;
  end

  // The ring's process waits for its next twelfth-cycle mark. A code change that is known when it
  // starts to wait wakes it at the change; one that arrives during the wait (the wait is at most a
  // twelfth of a cycle) is applied at its own time on waking, so theta stays exact and only that
  // one mark can come late, by at most the frequency change times the time since the change
  // (about 1 ps for a preset of several bands through the TAU lag, far less for a fine step).
  initial begin : run
    real t_next, t_wait, mark, th, fn, th0;
    ls = 12'd0;
    if (!$value$plusargs("theta0=%f", th0)) th0 = THETA0;   // +theta0=X: the start phase of a run
    #(T_START);                               // the logic's reset codes are in place
    t_c = $realtime; f_s = f_code(u, cb, fine); f_t = f_s; th_c = th0;
    pend = 1'b0;
    n_mark = $rtoi($floor(th0 * 12.0));
    ls = levels(n_mark);
    forever begin
      if (pend && $realtime >= t_pend - 1e-5) begin
        th = seg_theta(t_pend);
        fn = seg_freq(t_pend);
        t_c = t_pend; th_c = th; f_s = fn; f_t = f_code(u, cb, fine);
        pend = 1'b0;
      end
      if (f_s != f_t && $realtime - t_c > 40.0 * TAU) begin
        // the lag has died out (exp(-40)): the segment runs on at its aim
        th_c = seg_theta($realtime); t_c = $realtime; f_s = f_t;
      end
      mark = (n_mark + 1) / 12.0;
      if (seg_theta($realtime) >= mark - 1e-9) begin
        n_mark = n_mark + 1;
        ls = {ls[10:0], ls[11]};
      end else begin
        t_next = time_of(mark);
        t_wait = (pend && t_pend < t_next) ? t_pend : t_next;
        if (t_wait - $realtime < 1e-5) t_wait = $realtime + 1e-5;
        #(t_wait - $realtime);
      end
    end
  end
endmodule
