# caseproject

## Set-up

    make

## Use

The package loads like this:

    lappend auto_path /path/to/rcwdrv
    package require rcwdrv

A second block holds a blank line, and a line indented by two spaces
  is prose:

    set first 1

    set second 2
## Tools

    not_in_the_section
