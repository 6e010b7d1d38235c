* Replica bias of one unit, included by the element benches.
* VBP comes from a replica unit fed 1 uA, diode-connected across source and
* cascode so that its source sits at the source-drain voltage of the units it
* biases. VBC is set by a servo so that the replica's source stands 100 mV
* above its saturation voltage. The servo starts with VBC at ground, where the
* source is deep in saturation and its margin falls almost volt for volt as
* VBC rises. From there eight steps settle the margin within 0.1 mV at every
* corner, while a start above the answer puts the source in triode, where
* vdsat means nothing and the servo runs away.

Xreplica_source replica_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=12
Xreplica_cascode vbp vbc replica_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Ibias vbp 0 1u
Vbc vbc 0 0

.control
let target = 0.1
repeat 8
  op
  let margin = v(vdd) - v(replica_mid) - abs(@m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat])
  let vbc_next = v(vbc) + margin - target
  alter vbc dc = $&vbc_next
end
.endc
