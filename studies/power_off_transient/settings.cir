.control
* Maximum time step 1 ns in the first pass and 10 ns in the second. Each pass has its own tran
* line, because ngspice does not expand a variable in a tran or if line of an included file.
compose tolerances values 1e-12 1e-16 1e-17 1e-18
let pass = 0
while pass < 2
  foreach integration trap gear
    let index = 0
    while index < length(tolerances)
      * abstol 1e-12 runs with ngspice's default gmin, the others with 1e-16
      let tolerance = tolerances[index]
      let conductance = 1e-16 + (tolerance gt 1e-13) * (1e-12 - 1e-16)
      option method=$integration gmin=$&conductance abstol=$&tolerance
      * A run that has not reached the end after 20,000 time points is counted as stalled.
      stop after 20000
      if pass = 0
        tran 1n 4.5u
      else
        tran 10n 4.5u
      end
      let points = length(time)
      let reached_us = time[points - 1] * 1e6
      let pc_end = v(xdut.pc)[points - 1]
      let vp_end = v(xdut.vp)[points - 1]
      let largest_ns = 1 + 9 * pass
      echo "setting step_ns $&largest_ns method $integration gmin $&conductance abstol $&tolerance reached_us $&reached_us pc_end $&pc_end vp_end $&vp_end"
      rusage traniter tranpoints
      delete all
      destroy all
      reset
      let index = index + 1
    end
  end
  let pass = pass + 1
end
.endc
