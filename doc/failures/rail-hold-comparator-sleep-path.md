# Source hold drew current asleep

The first cut of the rail's source hold parked the comparator's output compareout to vddh. Asleep the macro then
drew 63 uA from vddh at ff_hot (sleep bench, commit d8ff261), and 12 and 71 uA with vdda absent and lost at ss_cold
(sequence bench, same commit).

Cause: with compareout at vddh and the replica input held at vss, the replica-side PMOS of the comparator conducted
in reverse and lifted its tail node to vddh. The tap-side PMOS, whose gate sits at vdda asleep, then fed the mirror
diode to vss.

Fix: compareout parks to vdda, where the tap also sits asleep, so neither input device conducts, and holdgate has
its own park to vss for the case of vdda absent.
