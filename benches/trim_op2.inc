* trim_op2.inc  DC trim of OP2's hold for the level that OP2 returns
.control
* Bisection in the null OP2 step. The search state lives in variables, because
* each op starts a new plot.
set low = 0.15
set high = 0.65
repeat 24
  let middle = ($low + $high) / 2
  set trim = "$&middle"
  alter vtrim2 dc = $trim
  op
  if v(out2) > $trim
    set low = $trim
  else
    set high = $trim
  end
  destroy
end
echo "trim_hold2_v = $trim"
alter vtrim2 dc = $trim
.endc
