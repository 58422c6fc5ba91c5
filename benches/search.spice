* CODE SEARCH UNDER RESET
* Included inside a .control block. Binary search for the code whose held current is nearest
* search_target (A), with the neighbour above checked, leaving that code in place. Its vectors
* live in the const plot, because a vector made in an analysis plot is lost at the next analysis.
setplot const
let search_below = 0
let search_trial = 0
let search_code = 0
let search_bit = 128
while search_bit >= 1
  let search_trial = search_code + search_bit
  alterparam code = $&search_trial
  reset
  op
  if v(isense) <= search_target
    let search_code = search_trial
  end
  let search_bit = search_bit/2
end
alterparam code = $&search_code
reset
op
let search_below = abs(v(isense) - search_target)
if search_code < 255
  let search_trial = search_code + 1
  alterparam code = $&search_trial
  reset
  op
  if abs(v(isense) - search_target) < search_below
    let search_code = search_trial
  end
  alterparam code = $&search_code
  reset
end
