# The harness of the shell tests of our own checks, sourced by their run_tests.sh.

passed=0
failed=0

# expect NAME STATUS PATTERN... -- ARGUMENTS
# STATUS is pass or fail. Each PATTERN must match a line of the output.
expect() {
    local name=$1 wanted=$2
    shift 2
    local patterns=()
    while [ "$1" != "--" ]; do patterns+=("$1"); shift; done
    shift

    local output status
    output=$("$@" 2>&1)
    status=$?
    local problems=()
    if [ "$wanted" = pass ] && [ $status -ne 0 ]; then problems+=("exit status $status, expected 0"); fi
    if [ "$wanted" = fail ] && [ $status -eq 0 ]; then problems+=("exit status 0, expected a failure"); fi
    for pattern in "${patterns[@]}"; do
        grep -qE -- "$pattern" <<<"$output" || problems+=("no line matches /$pattern/")
    done

    if [ ${#problems[@]} -eq 0 ]; then
        passed=$((passed + 1))
        echo "ok   $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name: $(IFS=';'; echo "${problems[*]}")"
        sed 's/^/     | /' <<<"$output"
    fi
}
