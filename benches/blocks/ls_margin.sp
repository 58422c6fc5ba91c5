* cobias_ls lowest logic supply that still flips the latch
.include ../../circuits/cobias_ls.spice

* SUPPLIES
VH vddh 0 {vdd}
VL vddl 0 {vddl}

* PIN DRIVER
Vctl ctl 0 pulse(0 1 100n 1n 1n 499n 2u)
Bpin pin 0 V=v(vddl)*v(ctl)
Rpin pin in 100

* BLOCK AND LOADS
XLS vddh vddl 0 in out outb cobias_ls
Cout out 0 20f
Coutb outb 0 20f

.control
* The supply steps down 10 mV a run from the corner value, at most 120 runs, and stops at the first run in
* which either output misses 10 % of its rail 490 ns after an input edge.
set vstep = 0.01
let vlow = 0
let count = 0
let passing = 1
let flips_at_start = 0
while passing and count lt 120
  tran 0.1n 1100n
  linearize v(out) v(outb) v(vddh) v(vddl)
  let vh = v(vddh)[0]
  let vl = v(vddl)[0]
  let low_before = v(out)[990] lt 0.1*vh and v(outb)[990] gt 0.9*vh
  let high_after = v(out)[5900] gt 0.9*vh and v(outb)[5900] lt 0.1*vh
  let low_after = v(out)[10900] lt 0.1*vh and v(outb)[10900] gt 0.9*vh
  let passing = low_before and high_after and low_after
  if passing
    let vlow = vl
    if count eq 0
      let flips_at_start = 1
    end
  end
  let next = vl - $vstep
  alter VL dc = $&next
  let count = count + 1
  destroy all
end
let vddl_min_v = vlow
print flips_at_start vddl_min_v
.endc
.end
