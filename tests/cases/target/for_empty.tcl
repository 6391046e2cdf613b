for {set step 0} {$step < 1} {} {}
list name for_empty
