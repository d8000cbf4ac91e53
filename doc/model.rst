Real-number model
=================

The model (``model/klatick_model.sv``) gives OSC against trim code, temperature and supply
from the period equation of the architecture's principle:

    T = c_ramp v_trip(T, VDD) s(code) / (i_base + code i_lsb) + t_d(T, VDD)

v_trip and t_d are tables at 0, 27 and 70 C by 1.08, 1.2 and 1.32 V. The model interpolates
them bilinearly and holds their edge values outside the grid. The trip scale s is 1 at code
32 and runs linearly to its own values at codes 0 and 63. It is there because the input
device's overdrive at the trip depends on the DAC current it carries, so V_trip rises as the
code falls. It also follows the enable sequence. RESET_B rises t_reset after EN, the first
OSC edge comes t_wake after EN, every pulse lasts t_high, and a falling EN stops the
oscillator only once the pulse in progress has ended, where the macro itself can pass up to
two more whole pulses (datasheet, Stopping). The period is taken afresh at every falling OSC
edge, so a code change acts on the period in progress.

=========  =========  ===========================================
Port       Direction  Description
=========  =========  ===========================================
en         input      Enable, active high
trim[5:0]  input      Trim code, 0 to 63
osc        output     One pulse a period while enabled
reset_b    output     Low while disabled and until t_reset after EN
=========  =========  ===========================================

The model reads its parameters from the file named by ``+params=FILE`` and its operating
point from ``+temp=`` (C) and ``+vdd=`` (V). It stops with ``$fatal`` on a missing file, an
unknown or repeated entry, a table point off the grid, or a value that does not read.

Parameters
----------

The model bench writes the parameter file at every sign-off corner from block runs of its
own at that corner. Every block comes from sign-off's netlist, so the trim array is the
extracted one and the rest are schematics.

===========  =====  ==========================================================================
Entry        Unit   Block run it comes from
===========  =====  ==========================================================================
i_base       A      DAC (switches and array, bias sink on GATE) at code 0, operating point with
                    DAC_OUT held at the loaded loop's average level
i_lsb        A      (I(63) - I(0)) / 63 from the same run
c_ramp       F      Loaded loop at code 32 at the corner's own temperature and supply: the model's
                    code-32 current times the ramp time over the trip
v_trip       V      Ramp level at the CMP decision in the loaded loop, scaled at every other grid
                    point by the mirror loop's ramp charge against its own point
t_d          s      CMP decision to the discharge switch's release in the loaded loop, moved at
                    every other grid point by the mirror loop's delay against its own point
v_trip_code  1      Mirror loop at the corner's own point with 95 and 158 fingers against 127: the
                    ramp charge at codes 0 and 63 over that at code 32, every ramp time taken
                    against the code-32 delay
t_high       s      OSC_L high time in the loaded loop
t_reset      s      Power control alone, EN rising to RESET_B rising
t_wake       s      Power control's clamp release after EN, plus the loaded loop's first OSC edge
                    after its own clamp release
===========  =====  ==========================================================================

The loaded loop closes the divider reference, the comparator, the ramp and the pulse
generator on the trim DAC itself at code 32. The mirror loop replaces the DAC with the
comparator block bench's 127 nA mirror and runs at all nine grid points, because it costs a
sixth as much. It alone reads 1.4 to 1.9% fast against the macro, since the array's drain
capacitance on DAC_OUT exchanges charge with the ramp at every trip (see the design
failures, model parameters from the mirror loop). It therefore gives the tables only their
variation with temperature and supply.

The ramp time runs from the discharge switch's release to the next CMP decision. It
includes the comparator's own decision time, which scales with the DAC current as the ramp
does. t_d holds what does not, which is mostly the pulse generator and the discharge.

Note that t_wake is an estimate. The loop's enable rises 0.2 us before its clamp's release,
not in the power control's order, and no figure of the model bench uses t_wake.

Every parameter line is ``name value`` in SI units, every table line ``v_trip C V value``
or ``t_d C V value``, and the two trip scales ``v_trip_code 0 value`` and
``v_trip_code 63 value``. A word that begins with ``#`` starts a comment, which runs to the end
of its line. The bench's file begins with a comment that names its corner and run folder.

Running the model
-----------------

The model bench runs at one corner with::

    signoff sim signoff/klatick.toml model --corner tt -j 1 --out build/signoff/model_tt

It writes ``model_parameters.txt`` into its run folder, runs the model in Icarus at the
corner's temperature and supply for codes 0, 32 and 63, and simulates klatick_core without
its counter at the same codes in one ngspice process. It prints ``error_pct``, the worst
``|f_model - f_transistors| / f_transistors`` over the three codes, and both frequencies of
every code. The specification's limit is 2% at every corner. The macro starts at code 32
from wake-up and measures its second period, then steps to code 0 and to code 63 at OSC
rising edges and measures each on its second period.

You can run the model by hand with the sweep bench, which measures one period of every code
whose bit is set in ``+codes`` (hexadecimal)::

    iverilog -g2012 -o build/model.vvp model/klatick_model.sv model/klatick_model_sweep.sv
    vvp -n build/model.vvp +params=FILE +temp=27 +vdd=1.2 +codes=8000000100000001

``make model-curves`` writes ``build/model/frequency_code.csv`` (all 64 codes at 0, 27 and
70 C, at each corner's own supply) and ``build/model/frequency_supply.csv`` (code 32 from
1.08 to 1.32 V in 20 mV steps at the three temperatures). It reads the parameter files of
the three model bench runs named above, for tt, ss_cold and ff_hot, and runs the model bench
first at any corner whose file is missing. Every row is labelled as a model figure and names
the run folder of its parameters.

Results
-------

The three runs named above, made at commit a2aef13, give the figures below. The blocks
are schematics and the trim array is extracted, and every frequency is before trim. The
model frequencies are model figures; the transistor frequencies come from klatick_core
in the same run.

=========  ===========  ==========  ===========  ==========  ========  ==========  ===========
Corner     i_base (nA)  i_lsb (nA)  c_ramp (fF)  V_trip (V)  t_d (ns)  s(0)        s(63)
=========  ===========  ==========  ===========  ==========  ========  ==========  ===========
tt         94.950       1.0022      340.11       0.34803     25.78     0.99958     1.00643
ss_cold    94.877       1.0004      385.62       0.38327     36.31     1.01193     1.00406
ff_hot     95.732       1.0133      308.37       0.31684     21.47     1.00457     0.99130
=========  ===========  ==========  ===========  ==========  ========  ==========  ===========

V_trip and t_d are given at the corner's own temperature and supply. t_high reads 22.71,
31.85 and 17.93 ns, t_reset 19.39, 25.92 and 18.17 ns, and t_wake 1.82, 2.37 and 1.34 us at
tt, ss_cold and ff_hot.

=========  ====  ===========  =================  =========
Corner     Code  Model (MHz)  Transistors (MHz)  Error (%)
=========  ====  ===========  =================  =========
tt         0     0.786216     0.781293           0.630
tt         32    1.044185     1.043206           0.094
tt         63    1.283099     1.283732           0.049
ss_cold    0     0.620094     0.617467           0.425
ss_cold    32    0.832587     0.831222           0.164
ss_cold    63    1.024466     1.027286           0.275
ff_hot     0     0.955365     0.954083           0.134
ff_hot     32    1.275775     1.275078           0.055
ff_hot     63    1.591252     1.589939           0.083
=========  ====  ===========  =================  =========

The worst figure, error_pct, is 0.630% at tt, 0.425% at ss_cold and 0.134% at ff_hot,
against 2%. Code 32 agrees within 0.17% at every corner, because c_ramp comes from a loop
at that code. Without the trip scale the model was 1.60% fast at ss_cold and code 0 (the
design failures, model parameters from the mirror loop).

The model bench compares the model with the transistors at each corner's own temperature
and supply only. At the other points of the curves the model carries the mirror loop's
variation with temperature and supply, and no run holds it to the transistors there. The
curves give code 32 at 1.028, 1.044 and 1.054 MHz at 0, 27 and 70 C at tt, and a span of
0.59% from 1.08 to 1.32 V at 27 C (model figures, parameters from the tt run above).

Cost
----

One run of the model bench took 133 s of CPU at tt, 159 s at ss_cold and 149 s at ff_hot
(user plus system of the ``signoff sim`` commands above, one thread). At tt the macro run
took 64 s of it, the mirror loop's eleven runs 42 s and the loaded loop 20 s. The fault's check takes about 35 s. The bench's ``minutes`` is 10, so a slow machine
has room.

Planted fault
-------------

The ramp capacitor drawn 12.25 um square, the size that gives 0.30 pF at 2 fF/um2, holds only
about 0.225 pF of cap_cmim. The model row cannot catch it, because the model follows the
blocks that feed it. The fault ``ramp_capacitor_density`` therefore runs the model bench's
own check (``python3 benches/model.py check``), which runs the loaded loop and the DAC once
at tt, 27 C and 1.2 V from the schematics and requires c_ramp within the design's 0.33 to
0.36 pF. It gives 344.25 fF without the patch and 268.16 fF with it, and then fails with
"outside the design window" (schematic array at tt, before trim).
