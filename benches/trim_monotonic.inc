* ------------------------------------------------------------------------------
* trim_monotonic.inc    trim words whose current does not rise
* ------------------------------------------------------------------------------
* Included inside a .control block once ipnp holds the current of words 0 to 63.
* A flat step counts as well as a falling one, so that a dead leg is seen. A
* missing vector, a wrong length or a current that is not positive (nan too)
* stops the run before the figure is printed, because ngspice goes on after a
* failed let.

let words = 0
let words = length(ipnp)
if words ne 64
  echo "trim_monotonic: expected 64 words, got $&words"
  quit 1
end

* readable currents
let unreadable = 0
let word = 0
while word < 64
  if ipnp[word] gt 0
  else
    let unreadable = unreadable + 1
  end
  let word = word + 1
end
if unreadable ne 0
  echo "trim_monotonic: $&unreadable words have no positive current"
  quit 1
end

* steps that do not rise
let steps_not_rising = 0
let word = 0
while word < 63
  if ipnp[word + 1] le ipnp[word]
    let steps_not_rising = steps_not_rising + 1
  end
  let word = word + 1
end
echo "steps_not_rising = $&steps_not_rising"
