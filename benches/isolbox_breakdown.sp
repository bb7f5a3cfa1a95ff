kistack isolbox breakdown: both junctions of a 10 um by 10 um isolbox at -40, 27 and 125 C
* breakdown is read where the reverse current reaches 1 nA, the process
* specification's 1 mA/cm2 over the isolbox's area

* inner junction: p-well at 0, n-well swept, substrate with the n-well
xin pw1 nw1 nw1 isolbox w=10u l=10u
vpw1 pw1 0 0
vnw1 nw1 0 0

* edge: substrate at 0, n-well and p-well swept together
xout nw2 nw2 0 isolbox w=10u l=10u
vnw2 nw2 0 0

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  let inner = -1
  let edge = -1
  dc vnw1 0 20 0.001
  meas dc inner when i(vnw1)=-1n
  dc vnw2 0 20 0.001
  meas dc edge when i(vnw2)=-1n
  if inner > 0 and edge > 0
    echo "inner_bv_v = $&inner (at $temperature C)"
    echo "edge_bv_v = $&edge (at $temperature C)"
  else
    echo "error: no breakdown found at $temperature C"
  end
end
.endc
.end
