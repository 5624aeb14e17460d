# The commit that a report names: marked dirty only for changes outside reports/,
# so that writing one report does not mark the next.
proc report_commit {root} {
    set commit [string trim [exec git -C $root rev-parse --short=7 HEAD]]
    set changes [string trim [exec git -C $root status --porcelain --untracked-files=no -- . :!reports]]
    return [expr {$changes eq "" ? $commit : "$commit-dirty"}]
}
