// sawladder real-number model

module sawladder_model;

  localparam real PI = 3.14159265358979323846;

  // Branch kinds
  localparam integer INPUT = 0;
  localparam integer FREE = 1;
  localparam integer COUPLING = 2;
  localparam integer DELAYED = 3;
  localparam integer BRANCHES = 15;

  // State layout
  // z holds the first-stage outputs y1..y5, the op-amp outputs x1..x5, the charge q1..q5 that
  // each summing node keeps on its staying capacitors, the top-plate charge t of each switched
  // branch's twin on this phase, and the input held over the phase. Charges are kept over
  // their capacitance, in volts, so that the network's rates stay near the settling's.
  localparam integer STATES = 27;
  localparam integer Y = 0;
  localparam integer X = 5;
  localparam integer Q = 10;
  localparam integer T = 15;
  localparam integer U = 26;

  // Taylor terms of the scaled exponential
  localparam integer TERMS = 16;

  // Ladder branches
  string name [0:BRANCHES-1];
  integer row [0:BRANCHES-1];
  integer source [0:BRANCHES-1];
  integer kind [0:BRANCHES-1];
  integer crossed [0:BRANCHES-1];

  // Parameters, per side of the differential path
  real period, skew, sampler, output_load;
  real window [0:1];
  real hold [0:1];
  integer nonlinear, substeps;
  real capacitor [0:BRANCHES-1][0:1];
  real resistance [0:BRANCHES-1];
  integer slot [0:BRANCHES-1];
  real integrating [1:5];
  real pad [1:5];
  real opamp_input;
  real gain [1:5], ugf [1:5], pole2 [1:5], slew [1:5], cubic [1:5];

  // Op-amp rates in rad/s
  real unity [1:5], first_pole [1:5], second_pole [1:5];

  // Summing node network
  // Each summing node's voltage is a fixed combination of the states, v = volt z, and each
  // switched twin's bottom plate sits at bottom z in its transfer phase.
  real stay [1:5];
  real volt [1:5][0:STATES-1];
  real bottom [0:BRANCHES-1][0:STATES-1];
  real kick;

  // Exact steps of the linear network on each phase
  // Stage 0 runs with the input twins on I1's summing node, stage 1 after their freeze.
  real jacobian [0:STATES-1][0:STATES-1];
  real phi [0:1][0:1][0:STATES-1][0:STATES-1];
  real gamma1 [0:1][0:1][0:STATES-1][1:5];
  real gamma2 [0:1][0:1][0:STATES-1][1:5];
  integer steps [0:1][0:1];
  integer arrival_steps [0:1];

  // Scratch of the exponential
  real power [0:STATES-1][0:STATES-1];
  real product [0:STATES-1][0:STATES-1];
  real phi_step [0:STATES-1][0:STATES-1];
  real gamma1_step [0:STATES-1][1:5];
  real gamma2_step [0:STATES-1][1:5];
  real gamma1_next [0:STATES-1][1:5];
  real gamma2_next [0:STATES-1][1:5];

  // Network state
  real z [0:STATES-1];
  real trial [0:STATES-1];
  real probe [0:STATES-1];
  real drive_now [1:5];
  real drive_start [1:5];
  real v [1:5];

  // Stimulus
  string stimulus_kind;
  real arrival;
  integer count;
  real amplitude, frequency;
  real samples [];

  // Files
  string parameter_path, stimulus_path, output_path, trace_path;
  integer output_file, trace_file;

  // Name the branches
  // Rows follow spice/ladder.spice. Source 0 is the filter's input. Crossed means the
  // differential pair is swapped between source and summing node.
  task automatic branch(input integer b, input string label, input integer to,
                        input integer from, input integer branch_kind, input integer swap);
    name[b] = label;
    row[b] = to;
    source[b] = from;
    kind[b] = branch_kind;
    crossed[b] = swap;
  endtask

  task define_branches;
    integer b, s;
    branch(0, "in", 1, 0, INPUT, 0);
    branch(1, "t1", 1, 1, FREE, 0);
    branch(2, "b13", 1, 3, COUPLING, 1);
    branch(3, "e21", 1, 2, DELAYED, 1);
    branch(4, "d12", 2, 1, FREE, 1);
    branch(5, "d32", 2, 3, FREE, 0);
    branch(6, "b31", 3, 1, COUPLING, 1);
    branch(7, "b35", 3, 5, COUPLING, 1);
    branch(8, "e23", 3, 2, DELAYED, 0);
    branch(9, "e43", 3, 4, DELAYED, 1);
    branch(10, "d34", 4, 3, FREE, 1);
    branch(11, "d54", 4, 5, FREE, 0);
    branch(12, "t5", 5, 5, FREE, 0);
    branch(13, "b53", 5, 3, COUPLING, 1);
    branch(14, "e45", 5, 4, DELAYED, 0);

    // Number the switched branches
    s = 0;
    for (b = 0; b < BRANCHES; b++) begin
      slot[b] = -1;
      if (kind[b] != COUPLING) begin
        slot[b] = s;
        s++;
      end
    end
  endtask

  // Signed coefficient of one twin
  // A delay-free or bridging branch inverts when direct, a delayed branch does not, and
  // the input branch dumps on the opposite input, so it does not invert either.
  function automatic real coefficient(input integer b, input integer twin);
    real sign;
    sign = (kind[b] == FREE || kind[b] == COUPLING) ? -1.0 : 1.0;
    if (crossed[b]) sign = -sign;
    return sign * capacitor[b][twin];
  endfunction

  // Read the parameter file
  // The runner has checked the file strictly. Check again that every entry arrived.
  integer seen_scalar [0:9];
  integer seen_capacitor [0:BRANCHES-1][0:1];
  integer seen_switch [0:BRANCHES-1];
  integer seen_integrating [1:5], seen_pad [1:5], seen_opamp [1:5];
  integer seen_input;

  task automatic store_capacitor(input string label, input real value, input integer number);
    integer b, k, found;
    found = 0;
    for (k = 1; k <= 5; k++) begin
      if (label == $sformatf("f%0d", k)) begin
        integrating[k] = value;
        seen_integrating[k]++;
        found = 1;
      end
      if (label == $sformatf("p%0d", k)) begin
        pad[k] = value;
        seen_pad[k]++;
        found = 1;
      end
    end
    if (label == "input") begin
      opamp_input = value;
      seen_input++;
      found = 1;
    end
    for (b = 0; b < BRANCHES; b++) begin
      if (kind[b] == COUPLING && label == name[b]) begin
        capacitor[b][0] = value;
        capacitor[b][1] = value;
        seen_capacitor[b][0]++;
        seen_capacitor[b][1]++;
        found = 1;
      end
      if (kind[b] != COUPLING && label == $sformatf("%s.a", name[b])) begin
        capacitor[b][0] = value;
        seen_capacitor[b][0]++;
        found = 1;
      end
      if (kind[b] != COUPLING && label == $sformatf("%s.b", name[b])) begin
        capacitor[b][1] = value;
        seen_capacitor[b][1]++;
        found = 1;
      end
    end
    if (!found) $fatal(1, "%s line %0d names no capacitor of the model: %s", parameter_path, number, label);
  endtask

  task automatic read_parameters;
    integer file, code, number, k, b;
    string line, word, label;
    real value, opamp_gain, opamp_ugf, opamp_pole2, opamp_slew, opamp_cubic;
    integer found;
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "parameter file %s is missing", parameter_path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      word = "";
      code = $sscanf(line, "%s", word);
      if (code != 1 || word.substr(0, 0) == "#") continue;
      if (word == "cap") begin
        if ($sscanf(line, "cap %s %f", label, value) != 2)
          $fatal(1, "%s line %0d does not parse: %s", parameter_path, number, line);
        store_capacitor(label, value, number);
      end else if (word == "switch") begin
        if ($sscanf(line, "switch %s %f", label, value) != 2)
          $fatal(1, "%s line %0d does not parse: %s", parameter_path, number, line);
        found = 0;
        for (b = 0; b < BRANCHES; b++)
          if (kind[b] != COUPLING && label == name[b]) begin
            resistance[b] = value;
            seen_switch[b]++;
            found = 1;
          end
        if (!found) $fatal(1, "%s line %0d names no switched branch of the model: %s", parameter_path, number, label);
      end else if (word == "opamp") begin
        if ($sscanf(line, "opamp %d gain %f ugf %f pole2 %f slew %f cubic %f", k, opamp_gain,
                    opamp_ugf, opamp_pole2, opamp_slew, opamp_cubic) != 6 || k < 1 || k > 5)
          $fatal(1, "%s line %0d does not parse: %s", parameter_path, number, line);
        gain[k] = opamp_gain;
        ugf[k] = opamp_ugf;
        pole2[k] = opamp_pole2;
        slew[k] = opamp_slew;
        cubic[k] = opamp_cubic;
        seen_opamp[k]++;
      end else begin
        if ($sscanf(line, "%s %f", label, value) != 2)
          $fatal(1, "%s line %0d does not parse: %s", parameter_path, number, line);
        if (label == "period") begin
          period = value;
          seen_scalar[0]++;
        end else if (label == "window1") begin
          window[0] = value;
          seen_scalar[1]++;
        end else if (label == "window2") begin
          window[1] = value;
          seen_scalar[2]++;
        end else if (label == "hold1") begin
          hold[0] = value;
          seen_scalar[3]++;
        end else if (label == "hold2") begin
          hold[1] = value;
          seen_scalar[4]++;
        end else if (label == "skew") begin
          skew = value;
          seen_scalar[5]++;
        end else if (label == "nonlinear") begin
          nonlinear = $rtoi(value);
          seen_scalar[6]++;
        end else if (label == "substeps") begin
          substeps = $rtoi(value);
          seen_scalar[7]++;
        end else if (label == "sampler") begin
          sampler = value;
          seen_scalar[8]++;
        end else if (label == "output") begin
          output_load = value;
          seen_scalar[9]++;
        end else begin
          $fatal(1, "%s line %0d has an unknown entry: %s", parameter_path, number, label);
        end
      end
    end
    $fclose(file);

    // Check that every entry came exactly once
    for (k = 0; k < 10; k++)
      if (seen_scalar[k] != 1)
        $fatal(1, "%s does not give period, window1, window2, hold1, hold2, skew, nonlinear, substeps, sampler and output once each",
               parameter_path);
    for (k = 1; k <= 5; k++)
      if (seen_integrating[k] != 1 || seen_pad[k] != 1 || seen_opamp[k] != 1)
        $fatal(1, "%s does not give f%0d, p%0d and opamp %0d once each", parameter_path, k, k, k);
    for (b = 0; b < BRANCHES; b++)
      if (seen_capacitor[b][0] != 1 || seen_capacitor[b][1] != 1)
        $fatal(1, "%s does not give both twins of %s once each", parameter_path, name[b]);
    for (b = 0; b < BRANCHES; b++)
      if (kind[b] != COUPLING && (seen_switch[b] != 1 || resistance[b] <= 0.0))
        $fatal(1, "%s does not give the switch of %s once each", parameter_path, name[b]);
    if (seen_input != 1) $fatal(1, "%s does not give the op-amp input capacitance once", parameter_path);
    if (sampler <= 0.0 || output_load <= 0.0) $fatal(1, "%s gives no usable sampler and output load", parameter_path);
    for (k = 0; k < 2; k++)
      if (substeps < 1 || window[k] <= 0.0 || window[k] > period / 2.0 - (skew < 0.0 ? -skew : skew))
        $fatal(1, "%s gives no usable window on phase %0d", parameter_path, k + 1);
    for (k = 0; k < 2; k++)
      if (hold[k] <= 0.0 || hold[k] >= window[k])
        $fatal(1, "%s gives no hold inside the window on phase %0d", parameter_path, k + 1);
  endtask

  // Read the stimulus
  // Either "samples COUNT ARRIVAL" and one input per half period, or "tone AMPLITUDE FREQUENCY
  // COUNT". Each sample reaches the input branch ARRIVAL seconds before the input twins leave
  // I1's summing node, and an arrival of their whole time there or more holds it over that time.
  // An arrival after the freeze is refused, since such an input reaches the twins only in the
  // next half period.
  task automatic read_stimulus;
    integer file, code, n;
    real value;
    string header, word;
    file = $fopen(stimulus_path, "r");
    if (file == 0) $fatal(1, "stimulus %s is missing", stimulus_path);

    // Read the header line on its own
    // A header cut short must not take the first sample for its last field.
    if ($fgets(header, file) == 0) $fatal(1, "stimulus %s is empty", stimulus_path);
    code = $sscanf(header, "%s", stimulus_kind);
    if (code == 1 && stimulus_kind == "samples") begin
      code = $sscanf(header, "%s %d %f", word, count, arrival);
      if (code != 3 || count < 1)
        $fatal(1, "stimulus %s gives no sample count and arrival", stimulus_path);
      if (arrival < 0.0)
        $fatal(1, "stimulus %s gives an arrival of %g s, after the input twins' freeze", stimulus_path, arrival);
      samples = new[count];
      for (n = 0; n < count; n++) begin
        if ($fscanf(file, "%f", value) != 1)
          $fatal(1, "stimulus %s ends at sample %0d of %0d", stimulus_path, n, count);
        samples[n] = value;
      end
    end else if (code == 1 && stimulus_kind == "tone") begin
      arrival = period;
      code = $sscanf(header, "%s %f %f %d", word, amplitude, frequency, count);
      if (code != 4 || count < 1) $fatal(1, "stimulus %s does not read as a tone", stimulus_path);
    end else begin
      $fatal(1, "stimulus %s is neither samples nor a tone", stimulus_path);
    end
    $fclose(file);
  endtask

  // Input at the input phase's fall in half period n
  // Both input twins freeze as their input phase falls, p1in on even n and p2in on odd n,
  // whose fall comes skew late. The skew moves only the sampling instant, and each phase
  // keeps its own settling window.
  function automatic real input_at(input integer n);
    real time_of_edge;
    if (stimulus_kind == "samples") return samples[n];
    time_of_edge = n * period / 2.0 + ((n % 2) ? skew : 0.0);
    return amplitude * $sin(2.0 * PI * frequency * time_of_edge);
  endfunction

  // Build the summing node network
  // Twin a transfers on phase 1 and twin b on phase 2: in spice/ladder.spice twin a's top
  // plate meets the summing node through top_switch on p1 (xtap, xtan), twin b's on p2, as
  // the twin_ratio bench also states. The input branch's twins have their own top-plate
  // switches on p1in and p2in (input_top_switch), which fall the hold before p1 and p2. A
  // node keeps its integrating capacitor, pad, op-amp input and bridging branches, whose
  // charge stay q it holds across phases, so
  //   stay v = stay q + integrating x - sum of bridging c x.
  // A twin's bottom plate sits at -c x / C of its source when delay-free, at vcm when
  // delayed, and at -c u / C for the input branch, with c signed and C its size.
  task automatic define_network;
    integer k, b, i;
    real sign;
    for (k = 1; k <= 5; k++) stay[k] = integrating[k] + pad[k] + opamp_input;
    for (b = 0; b < BRANCHES; b++)
      if (kind[b] == COUPLING) stay[row[b]] += capacitor[b][0];
    for (k = 1; k <= 5; k++) begin
      for (i = 0; i < STATES; i++) volt[k][i] = 0.0;
      volt[k][Q+k-1] = 1.0;
      volt[k][X+k-1] = integrating[k] / stay[k];
    end
    for (b = 0; b < BRANCHES; b++) begin
      for (i = 0; i < STATES; i++) bottom[b][i] = 0.0;
      sign = coefficient(b, 0) / capacitor[b][0];
      case (kind[b])
        COUPLING: volt[row[b]][X+source[b]-1] -= coefficient(b, 0) / stay[row[b]];
        FREE: bottom[b][X+source[b]-1] = -sign;
        INPUT: bottom[b][U] = -sign;
        default: ;
      endcase
    end

    // Share the ADC sampler's charge with I5's output
    // The sampler arrives cleared at the start of each window. The output holds its load and
    // the integrating capacitor in series with the rest of I5's summing node.
    kick = output_load + integrating[5] * (stay[5] - integrating[5]) / stay[5];
    kick = kick / (kick + sampler);
  endtask

  // Op-amp rates
  // ugf is the gain-bandwidth product, so the first pole lies at ugf / gain.
  task automatic define_opamps;
    integer k;
    for (k = 1; k <= 5; k++) begin
      unity[k] = 2.0 * PI * ugf[k];
      first_pole[k] = unity[k] / gain[k];
      second_pole[k] = 2.0 * PI * pole2[k];
    end
  endtask

  // Linear network on phase p
  // dy/dt = -unity v - first_pole y and dx/dt = second_pole (y - x), with the op-amp input
  // e = -v. Each twin of phase p passes i = (t + bottom z - v) / R from its top plate to its
  // summing node, so C dt/dt = -i and stay dq/dt = sum of i. The input holds.
  // The nonlinearity enters as a drive on y. In stage 1 the input twins have left the
  // summing node and pass no current.
  task automatic define_jacobian(input integer p, input integer stage);
    integer i, j, k, b, r;
    real conductance;
    for (i = 0; i < STATES; i++)
      for (j = 0; j < STATES; j++) jacobian[i][j] = 0.0;
    for (k = 1; k <= 5; k++) begin
      for (j = 0; j < STATES; j++) jacobian[Y+k-1][j] = -unity[k] * volt[k][j];
      jacobian[Y+k-1][Y+k-1] += -first_pole[k];
      jacobian[X+k-1][Y+k-1] = second_pole[k];
      jacobian[X+k-1][X+k-1] = -second_pole[k];
    end
    for (b = 0; b < BRANCHES; b++)
      if (kind[b] != COUPLING && !(kind[b] == INPUT && stage == 1)) begin
        r = row[b];
        conductance = 1.0 / resistance[b];
        for (j = 0; j < STATES; j++) begin
          jacobian[T+slot[b]][j] -= conductance / capacitor[b][p] * (bottom[b][j] - volt[r][j]);
          jacobian[Q+r-1][j] += conductance / stay[r] * (bottom[b][j] - volt[r][j]);
        end
        jacobian[T+slot[b]][T+slot[b]] -= conductance / capacitor[b][p];
        jacobian[Q+r-1][T+slot[b]] += conductance / stay[r];
      end
  endtask

  // Exponential step of length h on phase p in stage stage
  // phi = exp(J h), gamma1 = integral of exp(J s) ds over h, and gamma2 = integral of
  // exp(J (h - s)) s ds over h, divided by h, each taken on the forced states y. The
  // Taylor series runs on h / 2^s with |J h / 2^s| under 0.5, then s doublings rebuild h.
  task automatic exponential(input integer p, input integer stage, input real h);
    integer i, j, k, m, term, halvings;
    real norm, sum, short, factorial;
    define_jacobian(p, stage);
    norm = 0.0;
    for (i = 0; i < STATES; i++) begin
      sum = 0.0;
      for (j = 0; j < STATES; j++) sum += (jacobian[i][j] < 0.0 ? -jacobian[i][j] : jacobian[i][j]);
      if (sum > norm) norm = sum;
    end
    halvings = 0;
    short = h;
    while (norm * short > 0.5) begin
      short = short / 2.0;
      halvings++;
    end

    // Sum the series on the short step
    for (i = 0; i < STATES; i++) begin
      for (j = 0; j < STATES; j++) begin
        power[i][j] = (i == j) ? 1.0 : 0.0;
        phi_step[i][j] = 0.0;
      end
      for (m = 1; m <= 5; m++) begin
        gamma1_step[i][m] = 0.0;
        gamma2_step[i][m] = 0.0;
      end
    end
    factorial = 1.0;
    for (term = 0; term <= TERMS; term++) begin
      for (i = 0; i < STATES; i++) begin
        for (j = 0; j < STATES; j++) phi_step[i][j] += power[i][j] / factorial;
        for (m = 1; m <= 5; m++) begin
          gamma1_step[i][m] += short * power[i][Y+m-1] / (factorial * (term + 1));
          gamma2_step[i][m] += short * short * power[i][Y+m-1] / (factorial * (term + 1) * (term + 2));
        end
      end
      for (i = 0; i < STATES; i++)
        for (j = 0; j < STATES; j++) begin
          sum = 0.0;
          for (k = 0; k < STATES; k++) sum += power[i][k] * jacobian[k][j] * short;
          product[i][j] = sum;
        end
      for (i = 0; i < STATES; i++)
        for (j = 0; j < STATES; j++) power[i][j] = product[i][j];
      factorial = factorial * (term + 1);
    end

    // Double the step back to h
    // Over 2h, gamma2 gains phi gamma2 + h gamma1, gamma1 gains phi gamma1, phi squares.
    for (term = 0; term < halvings; term++) begin
      for (i = 0; i < STATES; i++)
        for (m = 1; m <= 5; m++) begin
          sum = 0.0;
          for (k = 0; k < STATES; k++) sum += phi_step[i][k] * gamma2_step[k][m];
          gamma2_next[i][m] = sum + gamma2_step[i][m] + short * gamma1_step[i][m];
          sum = 0.0;
          for (k = 0; k < STATES; k++) sum += phi_step[i][k] * gamma1_step[k][m];
          gamma1_next[i][m] = sum + gamma1_step[i][m];
        end
      for (i = 0; i < STATES; i++)
        for (j = 0; j < STATES; j++) begin
          sum = 0.0;
          for (k = 0; k < STATES; k++) sum += phi_step[i][k] * phi_step[k][j];
          product[i][j] = sum;
        end
      for (i = 0; i < STATES; i++) begin
        for (j = 0; j < STATES; j++) phi_step[i][j] = product[i][j];
        for (m = 1; m <= 5; m++) begin
          gamma1_step[i][m] = gamma1_next[i][m];
          gamma2_step[i][m] = gamma2_next[i][m];
        end
      end
      short = 2.0 * short;
    end

    // Keep the step of phase p and stage
    for (i = 0; i < STATES; i++) begin
      for (j = 0; j < STATES; j++) phi[p][stage][i][j] = phi_step[i][j];
      for (m = 1; m <= 5; m++) begin
        gamma1[p][stage][i][m] = gamma1_step[i][m];
        gamma2[p][stage][i][m] = gamma2_step[i][m] / h;
      end
    end
  endtask

  // Summing node voltage of integrator k for the states in probe
  function automatic real summing_node(input integer k);
    real sum;
    integer j;
    sum = 0.0;
    for (j = 0; j < STATES; j++) sum += volt[k][j] * probe[j];
    return sum;
  endfunction

  // Force on each first stage for the states in probe
  // The first stage's current saturates at the slew rate, and its static transfer holds
  // the output v at an input of (v + cubic v^3) / gain. The linear part of both lives in
  // the jacobian, so only the rest is added here.
  task automatic drive;
    integer k;
    real error, linear, stage;
    for (k = 1; k <= 5; k++) begin
      drive_now[k] = 0.0;
      if (nonlinear) begin
        error = -summing_node(k);
        linear = unity[k] * error;
        stage = probe[Y+k-1];
        drive_now[k] += slew[k] * $tanh(linear / slew[k]) - linear;
        drive_now[k] -= first_pole[k] * cubic[k] * stage * stage * stage;
      end
    end
  endtask

  // Advance the network by one step on phase p in stage stage
  // The linear network steps exactly. With the nonlinearity on, the drive is held over
  // the step and then corrected by its change, a second-order exponential Runge-Kutta step.
  task automatic advance(input integer p, input integer stage);
    integer i, k, m;
    real sum;
    for (i = 0; i < STATES; i++) probe[i] = z[i];
    drive;
    for (m = 1; m <= 5; m++) drive_start[m] = drive_now[m];
    for (i = 0; i < STATES; i++) begin
      sum = 0.0;
      for (k = 0; k < STATES; k++) sum += phi[p][stage][i][k] * z[k];
      for (m = 1; m <= 5; m++) sum += gamma1[p][stage][i][m] * drive_start[m];
      trial[i] = sum;
    end
    if (nonlinear) begin
      for (i = 0; i < STATES; i++) probe[i] = trial[i];
      drive;
      for (i = 0; i < STATES; i++) begin
        sum = trial[i];
        for (m = 1; m <= 5; m++) sum += gamma2[p][stage][i][m] * (drive_now[m] - drive_start[m]);
        trial[i] = sum;
      end
    end
    for (i = 0; i < STATES; i++) z[i] = trial[i];
  endtask

  // One half period
  // The twins of the last phase leave with their charge and those of this phase join: a
  // delay-free twin empty, a delayed one holding -c x(n-1) of its source, and the input's
  // holding -c u(n-1), each over its size C. Each summing node keeps q. The ADC's cleared
  // sampler then meets the output, and the network settles over this phase's window. The
  // input twins leave I1's summing node the phase's hold before the window's end, so u(n) is
  // their top-plate charge at that freeze and the rest of the network settles on it. With
  // no switch resistance and no sampler this is the charge equation
  //   total v(n) - stay v(n-1) = integrating (x(n) - x(n-1))
  //     - sum of free and bridging c x(n) + sum of bridging c x(n-1)
  //     - sum of delayed c x(n-1) - input c (u(n) + u(n-1)).
  // I1, I3 and I5 share the bridging branches, so they settle together.
  real input_previous;

  task automatic half_period(input integer n);
    integer p, b, k, s;
    real input_now, c;
    p = n % 2;
    input_now = input_at(n);

    // Join the twins of this phase
    for (b = 0; b < BRANCHES; b++) begin
      c = coefficient(b, p) / capacitor[b][p];
      case (kind[b])
        FREE: z[T+slot[b]] = 0.0;
        DELAYED: z[T+slot[b]] = -c * z[X+source[b]-1];
        INPUT: z[T+slot[b]] = -c * input_previous;
        default: ;
      endcase
    end
    z[U] = arrival_steps[p] < steps[p][0] ? input_previous : input_now;

    // Share the sampler's charge
    z[X+4] = kick * z[X+4];

    // Settle up to the input twins' freeze
    // Take the new input at its arrival.
    for (s = 0; s < steps[p][0]; s++) begin
      if (s == steps[p][0] - arrival_steps[p]) z[U] = input_now;
      advance(p, 0);
    end

    // Settle over the hold
    for (s = 0; s < steps[p][1]; s++) advance(p, 1);

    // Keep the summing nodes at the window's end
    for (k = 0; k < STATES; k++) probe[k] = z[k];
    for (k = 1; k <= 5; k++) v[k] = summing_node(k);
    input_previous = input_now;
  endtask

  // Run the model
  integer n, k, b;
  real substep;

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters=PATH");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=PATH");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=PATH");
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";

    // Read the inputs
    define_branches;
    for (k = 0; k < 10; k++) seen_scalar[k] = 0;
    for (k = 1; k <= 5; k++) begin
      seen_integrating[k] = 0;
      seen_pad[k] = 0;
      seen_opamp[k] = 0;
    end
    for (b = 0; b < BRANCHES; b++) begin
      seen_capacitor[b][0] = 0;
      seen_capacitor[b][1] = 0;
      seen_switch[b] = 0;
    end
    seen_input = 0;
    read_parameters;
    read_stimulus;

    // Prepare both phases
    // With the nonlinearity on, each window takes substeps of one length and the input twins
    // freeze at the substep nearest the hold before its end. With it off the network is
    // linear, and two exact steps place the freeze exactly, one up to it and one over the hold.
    define_network;
    define_opamps;
    for (k = 0; k < 2; k++) begin
      if (nonlinear) begin
        substep = window[k] / substeps;
        steps[k][1] = $rtoi(hold[k] / substep + 0.5);
        steps[k][0] = substeps - steps[k][1];
        if (steps[k][1] < 1)
          $fatal(1, "hold%0d %g is under half a substep of %g", k + 1, hold[k], substep);
        if (steps[k][0] < 1)
          $fatal(1, "hold%0d %g leaves the input twins under half a substep of window%0d %g",
                 k + 1, hold[k], k + 1, window[k]);
        exponential(k, 0, substep);
        exponential(k, 1, substep);
      end else begin
        steps[k][0] = 1;
        steps[k][1] = 1;
        exponential(k, 0, window[k] - hold[k]);
        exponential(k, 1, hold[k]);
      end
    end

    // Count each phase's substeps from the input's arrival to the freeze
    // The linear model takes one step to the freeze, so it can't place an arrival inside it.
    // An arrival after the freeze would be negative, which read_stimulus refuses, since such
    // an input reaches the twins only in the next half period.
    for (k = 0; k < 2; k++) begin
      if (arrival >= window[k] - hold[k]) arrival_steps[k] = steps[k][0];
      else if (!nonlinear) $fatal(1, "an arrival while the input twins are on I1's summing node needs the nonlinear model's substeps");
      else arrival_steps[k] = $rtoi(arrival / (window[k] / substeps) + 0.5);
      if (arrival_steps[k] > steps[k][0]) arrival_steps[k] = steps[k][0];
      if (arrival_steps[k] < 1) $fatal(1, "an arrival under half a substep before the input twins' freeze");
    end

    // Start at rest
    for (k = 0; k < STATES; k++) z[k] = 0.0;
    for (k = 1; k <= 5; k++) v[k] = 0.0;
    input_previous = 0.0;

    // Run every half period
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);
    trace_file = 0;
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace_path);
    end
    for (n = 0; n < count; n++) begin
      half_period(n);
      $fwrite(output_file, "%0d %.17g\n", n, z[X+4]);
      if (trace_file != 0) begin
        $fwrite(trace_file, "%0d", n);
        for (k = 1; k <= 5; k++) $fwrite(trace_file, " %.17g", z[X+k-1]);
        for (k = 1; k <= 5; k++) $fwrite(trace_file, " %.17g", v[k]);
        $fwrite(trace_file, "\n");
      end
    end
    $fclose(output_file);
    if (trace_file != 0) $fclose(trace_file);
    $display("sawladder_model: %0d half periods, %0d steps a window, %0d and %0d of them after the freeze",
             count, steps[0][0] + steps[0][1], steps[0][1], steps[1][1]);
    $finish;
  end

endmodule
