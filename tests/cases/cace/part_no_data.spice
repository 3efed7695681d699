.control
echo "figure" > figure.data
.endc
