tupchop model parameter check over every leaf
* ---------------------------------------------------------------------------
* bins.sp  model bins of every device, parameter check on
* ---------------------------------------------------------------------------
* The kit's start-up file sets ng_nomodcheck, so a device whose size falls in
* a model bin with an illegal parameter set runs silently. The check runs
* when the devices are set up at the corner's temperature, so a short
* transient of the whole modulator (every leaf and both integrators) from
* its initial conditions is enough. meas.bins_post counts the devices that
* the check rejects.

.param vdd=1.8 speed=1
.include sources.inc

vinp sinp 0 0.9
vinn sinn 0 0.9
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

.save v(bs)
.options method=gear klu
.control
set num_threads=1
unset ng_nomodcheck
if $?ng_nomodcheck
  echo "parameter check off"
else
  echo "parameter check on"
end
tran 1n 20n uic
echo "parameter check done"
.endc
.end
