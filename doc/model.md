# Behavioural model

`model/driverail.va` is a Verilog-A model of the buffer for system
simulation, compiled by OpenVAF (`make model` writes
`build/model/driverail.osdi`). It has the ports of the transistor buffer, EN
included, and carries the input transconductance of each pair against common
mode, the offset with both pairs on and its shift where one pair works alone,
the DC gain, the dominant pole, two poles beyond it, the
slew rate, the output swing, the supply current and the power-down mode. Every
function is smooth, so the model holds no event.

EN drives an internal awake state through an RC that charges in `wake_delay`
to half way and discharges in `sleep_time`. A steep logistic of that state
gates the input stage, the output stage and the supply current, which runs
from `istandby` asleep to `iq` awake. Asleep, OUT is a high impedance with the
two 4 pF Miller capacitors on it, half to each rail as the clamped gates hang
them, and the first node is held at OUT. On waking, the model therefore waits
about `wake_delay`, then slews and settles as the buffer does. It does not
carry the transistors' release disturbance: with the setpoint at VDD/2, where
the load already holds OUT, the model is settled at once, whereas the
transistors' OUT moves by 15.1 mV (tt) to 37.7 mV (ff_cold) as the
output stage is released (wake_excursion at VDD/2), and settles within 1 mV
1.94 us to 2.65 us after EN rises (the model bench's transistor wake at
VDD/2), both in the CI run of commit 78a860c (the README's section Results).

You get its parameters for a corner from the model bench, which signoff runs
as a command (`python3 -m driverail.model_bench`). At the corner it simulates
the transistor buffer, with the whole IP extracted, in an open-loop sweep of 15
common modes plus four that only the comparison reads, a loop-gain run,
follower points near each rail, one transient with a 20 mV step at mid-supply
and a 0.4 V to 1.4 V step, and five wake-up runs. Each wake-up run sleeps the
buffer for 7 us and wakes it with EN driven from VDD through 1 kOhm with 10 ns
edges, at a setpoint of 0.15 V, 0.4 V, VDD/2, 1.4 V or VDD - 0.15 V. The bench
fits the model to those results, writes the model card to `model.params` in
its run folder, runs the same decks on the model and prints both sides. Every
other deck ties EN high through 1 kOhm from VDD. The decks include the netlist
that signoff gives it and place its own driverail, and include no file from
`ip/`, so they always simulate the netlist being judged. The bench stops
unless that netlist defines driverail with the ports that the decks connect. The poles beyond the
first are a pair because one pole overshot the transistors
(`doc/failures/model-single-second-pole.rst`), fitted to the follower's closed
loop, A/(1 + A), from a tenth of to three times the unity-gain frequency,
because a coincident pair fitted to the open loop undershot the extracted
transistors at ss_cold
(`doc/failures/model-overshoot-under-the-settling-band.rst`), and the fit keeps the swing
walls 5 mV wide or wider because a sharper wall lost the model's operating
point at ff_cold (`doc/failures/model-sharp-swing-wall.rst`).

The open-loop deck drives the inputs differentially about the common mode,
with an ideal servo from OUT that sets the differential voltage at DC, so
every deck of the bench settles when ngspice reaches its operating point by
a transient run. The bench fails on any failed ngspice run or transient
operating point, but passes the warnings by which gmin and source stepping
hand over to the next stage: which stage converges turns on the matrix's
numbers, and even on the run folder's name
(`doc/failures/operating-point-tips-on-a-capacitor.rst`).

The comparison rows look where the fit does not, as far as they can:

| Row | Fit uses | Compared at |
|---|---|---|
| model_ugf_low, model_ugf_high | gm at 0.2 V, 0.3 V, every 0.1 V from 0.4 V to VDD - 0.35 V, VDD/2, VDD - 0.3 V and VDD - 0.2 V | 0.25 V and VDD - 0.25 V |
| model_dc_gain | the gain at VDD/2 | VDD/2 - 0.45 V and VDD/2 + 0.45 V |
| model_wake_time | the wake time at 0.15 V | VDD - 0.15 V, 0.4 V and 1.4 V |
| model_standby_current_typical, model_standby_current | the standby current at 0.15 V, iq at VDD/2 | the model's own standby current at VDD - 0.15 V, 0.4 V and 1.4 V |

The wake-up runs feed IBIAS from a behavioural mirror output that loses its
current as the pin nears VDD, because the pin opens in power-down and the
other decks' ideal 5 uA would drive it far above the supply.
