after 100000000
list name after_sleep
