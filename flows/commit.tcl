################################################################
# commit.tcl  commit that a generated file names
################################################################

# The Liberty sample and report under runs/ are rewritten by every run
# before signoff compares them, so that folder is not counted as a change.
proc source_commit { folder } {
  if { [catch { exec git -C $folder rev-parse --short HEAD } commit] } {
    return "none (not a git checkout)"
  }
  if { [catch { exec git -C $folder status --porcelain --untracked-files=no -- . :(exclude)runs } changes] } {
    return "$commit (change check failed: $changes)"
  }
  if { $changes ne "" } {
    append commit " with uncommitted changes"
  }
  return $commit
}
