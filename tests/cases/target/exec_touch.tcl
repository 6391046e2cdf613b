set pm_target 62
exec touch build/tests/target/exec_touched
list name exec_touch
