* Running worst of two errors, with the line taken from a deck
R1 node 0 1k
.control
op
let worst = 0
let error = {first}
{formula}
let error = {second}
{formula}
echo "worst = $&worst"
.endc
.end
