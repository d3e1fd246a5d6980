* trim_op1.inc  DC trim of OP1's hold for zero input error
.control
* A rise of adjin lowers V(inp) - V(fb) in closed loop. The search state lives
* in variables, because each op starts a new plot.
set low = 0.15
set high = 0.65
repeat 24
  let middle = ($low + $high) / 2
  set trim = "$&middle"
  alter vadjin dc = $trim
  op
  if v(inp) - v(fb) > 0
    set low = $trim
  else
    set high = $trim
  end
  destroy
end
alter vadjin dc = $trim
echo "trim_adjin_v = $trim"
.endc
