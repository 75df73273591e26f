* run on to the next sync edge, which toggles once a period
delete all
if $rising = 1
  stop when v(sync) > $half
  set rising = 0
else
  stop when v(sync) < $half
  set rising = 1
end
resume
