.control
echo "x" > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
