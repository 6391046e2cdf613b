set pm_target 62
sett gbw_min 1.2
list name unknown_command
