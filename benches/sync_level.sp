* the next period ends on the sync edge opposite to sync's level now
let sync = v(sync)
let now = sync[length(sync) - 1]
if now > $half
  set rising = 0
else
  set rising = 1
end
